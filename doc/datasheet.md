# nempipe stage datasheet

nempipe is the first stage of a 10 MS/s, 12-bit pipelined ADC in SKY130, built from 1.8 V core
devices. A 3-bit flash with one bit of redundancy picks the coarse code, a bottom-plate-sampled MIM
capacitor DAC subtracts it together with a one-bit dither, and an open-loop dynamic Gm-R amplifier
multiplies the remainder by about 4 into a 200 fF per side load. The amplifier draws current only in
the amplify phase. Its tail copies a Widlar current derived from iref, which holds the stage gain
within 3.69 to 4.32 over process, supply, temperature and the passive corners (`make crossed`,
extracted amplifier, nominal devices). What drift, HD2 and HD3 remain are left to a digital
calibration after the stage.

The amplifier core is drawn and extracted. Every stage figure here comes from the extracted
amplifier with the schematics of the other four cells and their estimated wire loads, simulated in
ngspice by `signoff`. The results table with its rows and limits is in the README.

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
a guard ring. The degeneration halves and the loads are interleaved with dummies, and the tail
units of the two sides alternate in pairs on shared drains. The neutralising devices sit beside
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
