# nempipe datasheet

nempipe is the first stage of a 10 MS/s, 12-bit pipelined ADC in SKY130, built from 1.8 V core
devices, with the calibration logic that corrects it. A 3-bit flash with one bit of redundancy picks the coarse code, a bottom-plate-sampled MIM
capacitor DAC subtracts it together with a one-bit dither, and an open-loop dynamic Gm-R amplifier
multiplies the remainder by about 4 into a 200 fF per side load. The amplifier draws current only in
the amplify phase. Its tail copies a Widlar current derived from iref, which holds the stage gain
within 3.69 to 4.32 over process, supply, temperature and the passive corners (`make crossed`,
extracted amplifier, nominal devices). What drift, HD2 and HD3 remain are removed after the
stage by `rtl/nempipe_cal.sv`, a dither-based LMS calibration with a LUT correction and no
multiplier ("A Low-Cost and Low-Latency Inter-Stage Nonlinearity Error Calibration Algorithm for
Pipelined ADCs", Electronics Letters, 2025, sections 2 and 3).

The amplifier core is drawn and extracted. Every stage figure here comes from the extracted
amplifier with the schematics of the other four cells and their estimated wire loads, simulated in
ngspice by `signoff`. Model figures come from the bit-true model at each corner's block
parameters, which the model bench simulates at that corner. All figures below are from one
`.ci/run` on a clean clone (`make check`, 8 cores); the README holds the rows with their limits.

## Ports of the stage top

`stage/nempipe_stage.sp` wires the cells and is included by the testbenches.

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 1.2 Vpp differential | analog input, driven through 200 ohm per side |
| vrefp, vrefn | in | 1.2 V, 0.6 V | DAC and ladder references |
| vcm | in | 0.9 V | group 8 and dither rest level |
| vcmx | in | 1.05 V | top-plate and amplifier input common mode |
| iref | in | 10 uA into the pin, from vdda | reference of the Widlar copy that sets the amplifier tail |
| phi1, phi1e, phi2, strobe | in | 0 to vdd logic | clock phases, see below |
| dith | in | 0 to vdd logic | dither bit, held through each conversion |
| q1 to q7 | out | 0 to vdd logic | comparator bits, thermometer code, held until the next strobe |
| outp, outn | out | differential residue within +-0.6 V | residue, valid from about 70 ns to 95 ns |
| vdda | supply | 1.62 to 1.98 V | comparators, amplifier, mirror |
| vddd | supply | same as vdda | DAC switch drivers |
| vss | ground | | |

## Timing

One conversion takes 100 ns. Edges of 100 ps are assumed at the pins.

| phase | high | action |
|---|---|---|
| phi1 | 0 to 45 ns | DAC bottom plates track the input, amplifier tails off, outputs shorted |
| phi1e | 0 to 44 ns | top plates on vcmx; the falling edge samples |
| strobe | 44.5 to 95 ns | comparators decide on the rising edge, latches hold |
| phi2 | 50 to 95 ns | DAC on the references, tails on |

The residue is read at 94 ns. The stage gain G is the residue over (input - DAC level - dither),
where the DAC level is (2n - 7) x 75 mV for n comparators high and the dither is +-18.75 mV.

## Calibration logic

`rtl/nempipe_cal.sv` takes one conversion a clock at the sample rate: the stage's code n, the
dither bit and the back-end codes k2 to k5 of the same sample, aligned by the user. The back end is
three 8-level gain-4 stages and a 4-bit flash, so D_RES = 128(k2 - 3.5) + 32(k3 - 3.5) +
8(k4 - 3.5) + (k5 - 7.5) in LSB12. The output is 512(n - 3.5) + dither + alpha1 D_RES +
alpha2 LUT2 + alpha3 LUT3, rounded to a quarter LSB12 and saturated. The bit-true model is in
`model/`, and `model/formats.py` holds every word width.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | sample clock, 10 MHz |
| rst_n | in | 1 | synchronous reset, active low |
| alpha1_start | in | 35, signed Q2.32 | alpha1 estimate loaded while rst_n is low (4/G of the expected gain) |
| n | in | 3 | first-stage code, comparators high |
| dith | in | 1 | dither bit of the same conversion |
| k2, k3, k4 | in | 3 each | back-end stage codes |
| k5 | in | 4 | back-end flash code |
| dout | out | 14, signed | corrected sample in quarter LSB12, -2048 to +2047.75 LSB12 |
| alpha1, alpha2, alpha3 | out | 35 each, signed Q2.32 | averages of the last window, from which the bank is being written |
| ready | out | 1 | high once the bank has been written for the first time (from the 36th clock after reset) |

Every output is registered. The edge that takes a sample also registers its dout, so dout follows
its inputs by one clock. dout is zero and the estimators hold until ready rises. The estimates follow the letter's equations (3) and (5), with the sign of
the dither as it enters the residue and the error word D_LMS = corrected residue + dither.

| item | value |
|---|---|
| alpha1 samples | every sample, less a quarter of each alpha3 step |
| alpha2 samples | abs(D_LMS) above 64 LSB12 |
| alpha3 samples | abs(D_LMS) above 224 LSB12 |
| steps | 2^(s - 26) x D_LMS, s by gear block of 2^17 updates as below |
| alpha1, alpha2 and alpha3 range | +-2, +-1/4 and +-1/4, saturating |
| averaging | N = 64 samples |
| precompute | one set of forward differences writes the 8 weights at clocks 1 to 8 of the window, LUT2 at 10 to 17 and LUT3 at 19 to 34, in place, under an enable; a table whose average did not move is not rewritten |
| correction | 8 stored weights alpha1 (k - 7.5) for k = 8 to 15, the other 8 read as their one's complement, LUT2 of 8 and LUT3 of 16 entries, indexed by the 3 and 4 MSBs of abs(alpha1 D_RES) saturated at 511 |

The bank is rewritten in place, so for up to 34 samples of each window the correction reads a mix
of old and new entries, and the model follows the same write order. In the last gear an average
moves by about one LSB a window, far below the loop's own noise. Every register that does not
change on every clock sits behind a clock gate (sky130_fd_sc_hd__dlclkp_1 in the flow), and an
estimator's top bits are clocked only when a step carries into them.

| gear block | 0 | 1 | 2, 3 | 4, 5 | 6, 7 | 8, 9 | 10, 11 | 12, 13 | 14, 15 | 16 on |
|---|---|---|---|---|---|---|---|---|---|---|
| alpha1 s | 5 | 3 | 3 | 2 | 2 | 1 | 1 | 0 | -1 | -2 |
| alpha2 s | 4 | 4 | 2 | 2 | 1 | 1 | 1 | 0 | 0 | 0 |
| alpha3 s | no update | no update | 5 | 5 | 3 | 3 | 1 | 0 | 0 | 0 |

The gears count updates, one a sample from the first filled bank on, so the last gear starts at
sample 2,097,187 after reset. alpha1 on every sample and alpha3 on the samples near the residue's
ends see the amplifier's cube with weights far enough apart that both loops settle within 2^21
samples at the specification's limits, and the quarter of each alpha3 step taken off alpha1 keeps
the mean slope that alpha1 tracks from moving as alpha3 arrives (design notes, "Estimators at the
limits").

![alpha1, alpha2 and alpha3 from both starts at a stage at the limits](convergence_limits.png)

The figure is written by `doc/plots.py` from the model alone, at the model_limits stage with the
lowest SNDR (G = 3.5, HD2 and HD3 of -44 dBc, compressive, 30 mV alternating comparator errors,
200 uV of noise). The dotted lines are the coefficients that maximise SNDR, found by a scan with
no estimation.

## Results by corner

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| stage gain (stage_ramp) | 4.081 | 4.171 | 3.778 | 4.218 | 3.843 | extracted amplifier |
| residue peak (V) | 0.383 | 0.391 | 0.355 | 0.396 | 0.362 | extracted amplifier |
| input-referred noise (uV rms) | 209.8 | 182.0 | 232.8 | 190.1 | 244.5 | .noise estimate, extracted amplifier |
| SNDR before calibration (dB) | 53.0 | 46.1 | 42.6 | 43.8 | 45.3 | model |
| SNDR after calibration (dB) | 64.76 | 65.60 | 63.97 | 65.41 | 63.69 | model, worse start |
| convergence (samples) | 1376256 | 1310720 | 1507328 | 1310720 | 1245184 | model, worse start |
| INL at 10 bits (LSB) | 0.25 | 0.36 | 0.23 | 0.30 | 0.30 | model |
| DNL at 10 bits (LSB) | 0.25 | 0.36 | 0.30 | 0.30 | 0.33 | model |

At the specification's limits the model_limits bench runs the model alone on 24 stages (gain 3.5
and 4.5, HD2 and HD3 of -44 dBc of both signs, comparator errors of 30 mV alternating or two seeded
draws of 10 mV sigma, 200 uV of noise) from both starts. After 2^21 samples the worst SNDR is
62.78 dB (the best coefficients of that stage give 62.93 dB), the worst INL 0.63 LSB, and every
run converges by 1,835,008 samples. alpha3 is then within 18% of the value that a scan finds best
for SNDR.

The model takes a1 to a3 from the amplifier's static sweep, beta, the eight DAC levels and the
dither from 16 held levels of the stage (`benches/stage_weights.sp`), the seven trips from the
comparator search with 30 mV added in alternate directions, and the noise from the .noise bench.
At tt the stage model's residue is within 0.235 mV rms of the transistors over the 128-sample ramp
(model_match).

Analog power is 221.8 uW at tt (digital 12.1 uW), and the amplifier's HD2 and HD3 are at most
-64.6 and -53.4 dBc over 20 mismatch samples at each corner. The calibration logic routes with no
violation in the stock sky130hd flow and meets setup by 24.86 ns and hold by 0.098 ns over the slow
and fast corners with a 5% derate. It matches the model on every word of a record of 2,105,379
samples that crosses every change of gear.

| calibration logic, routed | value |
|---|---|
| power at 10 MHz | 308.8 uW: 37.7 clock network, 54.3 sequential, 216.9 combinational (OpenSTA's groups) |
| cells, standard-cell area | 5,690 cells, 49,864 um^2 without fill and decap cells |
| flip-flops, clock gates | 716, 45 (sky130_fd_sc_hd__dlclkp_1) |
| core | 112,499 um^2 at 40% utilisation |

The power is at the typical Liberty with nominal RC, from the routed netlist, with each net's
activity from a zero-delay gate-level run over 2^16 samples in the last gear (samples 2,097,187 to
2,162,722 of the model's record). Glitch power is not counted. It is above the 200 uW that the logic
is held to, and that row stands in `signoff/pending`.

The checks behind these figures took 135.7 CPU-minutes and 30.3 minutes of wall time on 8 cores
(`make check` in the clean-clone run). The sources before the estimators at the limits took 138.9
CPU-minutes and 27.4 minutes on the same machine the same evening, against 70.4 and 15.8 in an
earlier run on a faster one.

## Curves

![Residue over the 128-sample ramp and rebuilt-input error](residue_transfer.png)

The figure is written by `doc/plots.py` from the stage_ramp run folders of a `signoff run`. The
upper panel shows the residue at the five corners and the lower panel the error of the input
rebuilt as DAC level + dither + residue/G. The rebuilt error carries a slope of about 1 mV over
full scale, because the ladder current drops about 0.3 mV in each 20 ohm reference resistor, so
the DAC step is 0.1% short of the input scale. That is a gain error of the whole converter and the
calibration does not need to remove it.

## Amplifier layout

![gmr_amp as drawn](gmr_amp_layout.png)

The core is drawn by `layout/gmr_amp.py` (`make layout`) in 57 x 77 um (4416 um^2). The input pair
is an ABBA/BAAB common centroid of four units a side with dummies at both ends of each row, inside
a guard ring. The degeneration halves and the loads are each drawn side by side between two
dummies (dummy, a, b, dummy), so a linear gradient across them is not cancelled. The tail units of
the two sides alternate in pairs on shared drains. The neutralising devices sit beside
the pair, one on each side, with their gates on the gate bus that leaves on that side. The cell is
clean in the KLayout deck and in Magic, matches its schematic in LVS, and the stage benches
simulate its capacitance-only extraction.

## Operating notes

- The tail is a Widlar copy of iref (about 2.3 uA through 69 kohm), folded into the reference stack
  and mirrored to ten units a side. Its current rises with temperature and falls with the resistor
  corner (78 uA at ss_cold, 95 uA at tt and 109 uA at ss_hot in amp_sweep), which holds the pair's
  gm x R_S, and so the gain, nearly constant. The neutralising devices are MOS and follow the pair's
  Cgd over process, so the input capacitance stays near 48 fF a side.
- The noise bench is an estimate from .noise in each phase with the switches held, not a
  periodic noise analysis. Its amplifier part is integrated from 1 kHz to 100 GHz and includes
  the pair's flicker noise.
- Analog power counts vdda, vrefp, vrefn, vcm and vcmx. iref is drawn from vdda and is inside the
  vdda figure. vddd and the clock sources count as digital power.
