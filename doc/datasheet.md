# nempipe datasheet

nempipe is the first stage of a 10 MS/s, 12-bit pipelined ADC in SKY130, built from 1.8 V core
devices, with the calibration logic that corrects it. A 3-bit flash with one bit of redundancy picks the coarse code, a bottom-plate-sampled MIM
capacitor DAC subtracts it together with a one-bit dither, and an open-loop dynamic Gm-R amplifier
multiplies the remainder by about 4 into a 200 fF per side load. The amplifier draws current only in
the amplify phase. Its tail copies a Widlar current derived from iref, which holds the stage gain
within 3.66 to 4.26 over process, supply, temperature and the passive corners (`make crossed`,
five extracted blocks, nominal devices). What drift, HD2 and HD3 remain are removed after the
stage by `rtl/nempipe_cal.sv`, a dither-based LMS calibration with a LUT correction and no
multiplier ("A Low-Cost and Low-Latency Inter-Stage Nonlinearity Error Calibration Algorithm for
Pipelined ADCs", Electronics Letters, 2025, sections 2 and 3).

Every block is drawn and extracted. Every stage figure here comes from the capacitance-only
extractions of the five blocks, with estimated loads only for the wires between blocks, simulated
in ngspice by `signoff`. Model figures come from the bit-true model at each corner's block
parameters, which the model bench simulates at that corner. The figures below are from one
`.ci/run` on a clean clone (`make check`, 8 cores) unless a table names another run; the README
holds the rows with their limits.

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

## Interface

The residue is differential with a common mode that the stage does not control. In phi1 the
outputs are shorted and sit at vdda, because the tails are off and the loads carry no current. In
phi2 they fall by the load drop, so the common mode at the read follows the supply, the tail
current and the load corner. A later stage driven by this one must take that common mode into
account. The figures below come from the named runs, on the five extracted blocks at nominal
devices.

| figure | value | run |
|---|---|---|
| residue common mode at the read | 0.80 V (ss, 1.62 V, 85 C, high R and C) to 1.35 V (ff, 1.98 V, -20 C, low R and C); 1.08 V at tt, 0.93 V at ss_cold and 1.25 V at ff_hot | `make crossed`, stage_short's residue_cm figures; the CI run's stage_short |
| output in phi1 | vdda on both outputs, shorted by the reset device | |
| gain against vcmx | -0.04% per 10 mV at tt, -0.17% at ss_hot, -0.15% at ss, 1.62 V, 85 C, high R and C, +0.04% at ff_cold, from vcmx = 1.04 to 1.06 V | `signoff sim signoff/nempipe.toml stage_short --corner C --at vcmx_v=1.04,1.06` |
| vcmx tolerance | 1.05 V +-20 mV: at 1.07 V amp_hd3 at the ss hot crossing reads -45.1 dBc at worst over 20 samples, and at 1.03 and 1.07 V stage_short at ss_cold has no bad sample | amp_sweep and stage_short with `--at vcmx_v=1.03,1.07` |
| charge per conversion | vrefp 1.56 to 2.05 pC, vrefn 1.49 to 2.00 pC (largest over the 12 held levels) | `make crossed`, stage_short |
| peak reference current | vrefp 0.77 mA, vrefn 1.01 mA, at the start of phi2 at 1.98 V | `make crossed`, stage_short |
| reference dip behind 20 ohm | vrefp 15.4 mV down, vrefn 20.2 mV up at 1.98 V (3.0 to 8.8 mV at 1.62 V) | `make crossed`, stage_short |
| first good conversion after iref appears | 2.58 us at tt, 2.78 us at ss_cold, 2.28 us at ff_hot | `make startup` |
| first conversions after a 5 us clock pause | +0.27% (tt), +0.24% (ss_cold), +0.30% (ff_hot) of the residue, then +0.15 to +0.17%, good from the third | `make startup` |
| gain against supply | 0.039 (tt), 0.059 (ss_cold), 0.076 (ss_hot), 0.028 (ff_cold) and 0.039 (ff_hot) % per 10 mV, against the 0.05 of the gain_supply row, which stands pending | the CI run's supply_gain |

A conversion counts as good once its residue is within a quarter of a 12-bit LSB referred to the
input (0.29 mV at the residue) of its settled value. The start-up bench holds the input at code 4
with the amplifier input at +70 mV and the dither low, lets iref appear 10 ns after the start with
the clock running, and after 60 conversions stops every phase low for 5 us. The time after iref is
set by vbn charging its 11.7 pF of decoupling. The reference figures come from a bench with a
relative tolerance of 1e-3, which leaves about 1 mV of solver noise on a 1.2 V node, so the small
error of the references at the read is not resolved by these runs.

The gain moves by up to 0.17% per 10 mV of vcmx, which the calibration tracks like any slow gain
drift. vcmx also sets the pair's drain headroom at 85 C and 1.62 V with high R and C, which limits
it to about +20 mV, and the tail stack's headroom below.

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
| stage gain (stage_ramp) | 4.006 | 4.202 | 3.720 | 4.226 | 3.736 | five extracted blocks |
| residue peak (V) | 0.376 | 0.393 | 0.355 | 0.396 | 0.356 | five extracted blocks |
| input-referred noise (uV rms) | 206 | 180 | 231 | 186 | 242 | .noise estimate, five extracted blocks |
| gain against supply (% per 10 mV) | 0.039 | 0.059 | 0.076 | 0.028 | 0.039 | supply_gain, five extracted blocks |
| SNDR before calibration (dB) | 62.0 | 44.6 | 40.7 | 43.6 | 41.2 | model |
| SNDR after calibration (dB) | 64.74 | 65.81 | 63.47 | 65.55 | 63.53 | model, worse start |
| convergence (samples) | 1507328 | 1310720 | 1835008 | 1179648 | 1507328 | model, worse start |
| INL at 10 bits (LSB) | 0.29 | 0.21 | 0.35 | 0.28 | 0.30 | model |
| DNL at 10 bits (LSB) | 0.34 | 0.25 | 0.34 | 0.29 | 0.30 | model |

At the specification's limits the model_limits bench runs the model alone on 24 stages (gain 3.5
and 4.5, HD2 and HD3 of -44 dBc of both signs, comparator errors of 30 mV alternating or two seeded
draws of 10 mV sigma, 200 uV of noise) from both starts. After 2^21 samples the worst SNDR is
62.78 dB (the best coefficients of that stage give 62.93 dB), the worst INL 0.63 LSB, and every
run converges by 1,835,008 samples. alpha3 is then within 18% of the value that a scan finds best
for SNDR.

The model takes a1 to a3 from the amplifier's static sweep, beta, the eight DAC levels and the
dither from 16 held levels of the stage (`benches/stage_weights.sp`), the seven trips from the
comparator search with 30 mV added in alternate directions, and the noise from the .noise bench.
At tt the stage model's residue is within 0.246 mV rms of the transistors over the 128-sample ramp
(model_match).

Analog power is 229.7 uW at tt (digital 25.7 uW, now with the DAC drivers' extracted wiring), and
the amplifier's HD2 and HD3 are at most -61.6 and -51.5 dBc over 20 mismatch samples at each corner
(-46.6 dBc at the hot crossings with high R and C). The comparator row takes the largest of the
seven comparators' trip errors in each of 30 mismatch samples, and the mean plus three standard
deviations of that figure is at most 24.8 mV (ss_cold). It is not a 3 sigma error of each comparator
on its own, which the CI run does not give. The calibration logic routes with no violation in the
stock sky130hd flow and meets setup by 24.86 ns and hold by 0.098 ns over the slow and fast corners
with a 5% derate. It matches the model on every word of a record of 2,105,379 samples that crosses
every change of gear.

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

The checks behind these figures took 260.8 CPU-minutes and 49.0 minutes of wall time on 8 cores
(`make check` in the clean-clone run), over the 150 CPU-minutes and 30 minutes that CI is held to.
The README gives the largest items.

## Curves

![Residue over the 128-sample ramp and rebuilt-input error](residue_transfer.png)

The figure is written by `doc/plots.py` from the stage_ramp run folders of a `signoff run`. The
upper panel shows the residue at the five corners and the lower panel the error of the input
rebuilt as DAC level + dither + residue/G. The rebuilt error carries a slope of about 1 mV over
full scale, because the ladder current drops about 0.3 mV in each 20 ohm reference resistor, so
the DAC step is 0.1% short of the input scale. That is a gain error of the whole converter and the
calibration does not need to remove it.

## Layout

Each block is drawn by a short klayout.db script in `layout/` (`make layout`), from the shared
primitives of `layout/canvas.py`. Every block is clean in the KLayout deck and in Magic's full
rules, matches its schematic in LVS, and has its own configuration of kind analog that judges one
row on it at tt, ss_cold and ff_hot.

| block | area (um^2) | matching |
|---|---|---|
| cdac | 7,927 | 66 units in a common-centroid array of single-sided column pairs with a ring of dummies; each group, group 8 and the dither units placed about the centre on both sides; a met4 top-plate bus over each column with a grounded met2 shield where it crosses the bottom-plate gaps |
| comparator | 904 | signal and threshold pairs as two crossed rows of fingers with dummies, one centroid for all four; latch, reset and buffers mirrored; four identical RC networks |
| ladder | 1,551 | ten segments in one row, the end dummies tied to vss |
| gmr_amp | 3,891 | ABBA/BAAB pair with dummies in a guard ring; degeneration halves and loads in two pieces each, drawn d a b b a d; tail units paired on shared drains |
| bias_mirror | 5,893 | Widlar pair as dummy, xm2, xm1, xm2, dummy; fold in common centroid with dummies; MOS capacitors under the decoupling MIMs |

Each row on the schematics (`signoff sim signoff/BLOCK.toml BENCH --corner C --schematic`, where
every block is its schematic without the wire loads that its drawing replaced) and on the
extractions (the CI run's `signoff run signoff/BLOCK.toml`), at nominal devices. The locked
descriptions of these rows name the other blocks as schematics, but each configuration lists every
drawn block that its bench touches with its layout, so every block in these runs is extracted.

| block, row | corner | schematic | extracted |
|---|---|---|---|
| cdac, function (bad samples, with the stage gain) | tt | 0 (4.259) | 0 (4.003) |
| | ss_cold | 0 (4.426) | 0 (4.199) |
| | ff_hot | 0 (4.012) | 0 (3.735) |
| comparator and ladder, comp_error (mV) | tt | 0.25 | 3.75 |
| | ss_cold | 2.75 | 5.25 |
| | ff_hot | 2.25 | 4.25 |
| bias_mirror, residue_gain | tt | 4.259 | 4.003 |
| | ss_cold | 4.426 | 4.199 |
| | ff_hot | 4.012 | 3.735 |
| gmr_amp, amp_hd3 (dBc) | tt | -54.28 | -54.45 |
| | ss_cold | -53.31 | -53.46 |
| | ff_hot | -54.99 | -55.17 |

The DAC's top-plate wiring (45 fF a side, of which 16 fF to its own bottom plates and 7.6 fF between
the two top plates) takes about 4% off beta, the largest cost of drawing. R_S and the loads of the
amplifier were lowered to centre the gain again. The extracted comparator's trips move by up to
5 mV against its schematic, through coupling inside the cell (design notes).

![cdac as drawn](cdac_layout.png)
![comparator as drawn](comparator_layout.png)
![ladder as drawn](ladder_layout.png)
![gmr_amp as drawn](gmr_amp_layout.png)
![bias_mirror as drawn](bias_mirror_layout.png)

## Operating notes

- The tail is a Widlar copy of iref (about 2.3 uA through 72 kohm), folded into the reference stack
  and mirrored to ten units a side. Its current rises with temperature and falls with the resistor
  corner (84.6 uA at ss_cold, 96.6 uA at tt and 111.5 uA at ff_hot in amp_sweep), which holds the
  pair's gm x R_S, and so the gain, nearly constant. The fold leaves the Widlar device 0.19 V or
  more of V_DS at 1.62 V, so the tail moves by 5 to 8 %/V of supply. The bias lines are decoupled by
  MOS capacitors under MIMs (vbn 11.7 pF, vbc 2.8 pF). The neutralising devices are MOS and follow
  the pair's Cgd over process, so the input capacitance stays near 48 fF a side.
- The noise bench is an estimate from .noise in each phase with the switches held, not a
  periodic noise analysis. Its amplifier part is integrated from 1 kHz to 100 GHz and includes
  the pair's flicker noise.
- Analog power counts vdda, vrefp, vrefn, vcm and vcmx. iref is drawn from vdda and is inside the
  vdda figure. vddd and the clock sources count as digital power.
