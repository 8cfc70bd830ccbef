# nempipe

nempipe is analog IP for SKY130: the first stage of a 10 MS/s, 12-bit pipelined ADC for a
low-power image-sensor readout. It replaces the closed-loop MDAC with an open-loop dynamic Gm-R
residue amplifier, which draws current only in the amplify phase. A 3-bit flash with one bit of
redundancy picks the coarse code, a bottom-plate-sampled MIM capacitor DAC subtracts it with a
one-bit dither, and the amplifier multiplies the remainder by about 4 into a 200 fF per side load.
The amplifier's gain drift, HD2 and HD3 are corrected after the stage by a LUT and
precomputation calibration with no multiplier in the conversion path ("A Low-Cost and Low-Latency
Inter-Stage Nonlinearity Error Calibration Algorithm for Pipelined ADCs", Electronics Letters,
2025, sections 2 and 3), in one SystemVerilog module, `rtl/nempipe_cal.sv`. The stage is built as
transistors, and all five blocks (DAC, comparator, ladder, amplifier core and bias) are drawn by
short klayout.db scripts, extracted and simulated in the stage. A Widlar copy of the reference
current sets the amplifier's tail, which holds the stage gain between 3.66 and 4.26 over
process, supply, temperature and the passive corners. A bit-true Python model of the stage,
an ideal back end and the calibration takes its parameters from block simulations at each corner,
judges SNDR, convergence and INL, and writes the record that the logic must match bit for bit.

```
 vinp,vinn --200R--+--> cdac (33 MIM units a side) --topp,topn--> gmr_amp --outp,outn--> 200 fF a side
                   |      ^ q1..q7, dith, phi1, phi1e, phi2              ^ vbn, vbc       (next stages)
                   +--> comparator x7 (strobe) --q1..q7-->               bias_mirror <-- iref 10 uA
 vrefp,vrefn --> ladder --tap1..tap7--> comparators
 n, dith, k2..k5 --> nempipe_cal (LMS estimators, averaging, bank written in place, LUT correction) --> dout
```

## Results

From one `.ci/run` on a clean clone of the sources as committed here (`make check`: `signoff run`
on the six configurations of `signoff/` side by side, ngspice 45, SKY130A, 8 cores). `make check`
took 260.8 CPU-minutes and 49.0 minutes of wall time, as `.ci/run` prints it, over the 150
CPU-minutes and 30 minutes that CI is held to (see below). nempipe ended SIGNOFF OPEN in 47 min
29 s, because two rows are missed and stand in `signoff/pending` with their best figures: the
gain's supply slope (gain_supply) and the calibration logic's power (cal_power). The five block
configurations ended SIGNOFF PASS (cdac in 3 min 47 s, bias_mirror 3 min 32 s, comparator 1 min
31 s, ladder 1 min 33 s, gmr_amp 58 s). Every other row is met. All five blocks are drawn, and
every stage, amplifier, comparator and model row runs on their capacitance-only extractions, with
estimated loads only on the wires between blocks. Model rows run the bit-true model at the block
parameters that the model bench simulates at each corner. Corner figures are nominal unless the
row runs mismatch samples.

| row | figure | limit | result | status | source |
|---|---|---|---|---|---|
| function_tt | stage_ramp.bad_samples | 0 | 0 | met | five extracted blocks, tt |
| function | stage_ramp.bad_samples | 0 | 0 at all five corners | met | five extracted blocks, five corners |
| residue_swing | stage_ramp.residue_peak_v | at most 0.6 V | 0.396 V (ff_cold) | met | five extracted blocks, five corners |
| residue_gain | stage_ramp.gain | 3.5 to 4.5 | 4.006 (tt), 4.202 (ss_cold), 3.720 (ss_hot), 4.226 (ff_cold), 3.736 (ff_hot) | met | five extracted blocks, five corners |
| analog_power | power.analog_uw | at most 300 uW | 229.7 uW (digital 25.7 uW) | met | five extracted blocks, tt |
| amp_hd2 | amp_sweep.hd2_dbc | at most -44 dBc | -61.6 dBc worst (ss_cold) | met | extracted amplifier and bias, 20 samples at five corners |
| amp_hd3 | amp_sweep.hd3_dbc | at most -44 dBc | -51.5 dBc worst (ss_hot) | met | extracted amplifier and bias, 20 samples at five corners |
| comp_error | comp_trip.error_mv | at most 30 mV, 3 sigma | 22.1 (tt), 24.8 (ss_cold), 22.0 (ss_hot), 24.0 (ff_cold), 20.5 (ff_hot) | met | extracted comparators and ladder, five corners, mean plus three standard deviations over 30 samples of the largest of the seven comparators' errors in each sample |
| sndr | model.sndr_db | at least 57 dB | 64.74 (tt), 65.81 (ss_cold), 63.47 (ss_hot), 65.55 (ff_cold), 63.53 (ff_hot) | met | model at each corner's block parameters (five extracted blocks) |
| convergence | model.converge_samples | at most 2^21 (2097152) | 1507328 (tt), 1310720 (ss_cold), 1835008 (ss_hot), 1179648 (ff_cold), 1507328 (ff_hot) | met | model, worse of the starts 4/3.5 and 4/4.5 |
| inl | model.inl_lsb | at most 1 LSB at 10 b | 0.29 (tt), 0.21 (ss_cold), 0.35 (ss_hot), 0.28 (ff_cold), 0.30 (ff_hot) | met | model, ramp histogram of 2^17 samples |
| model_match | model_match.residue_rms_mv | at most 2 mV | 0.246 mV rms | met | five extracted blocks against the stage model, tt |
| cal_bit_true | cal_rtl.mismatches | 0 | 0 over 2105379 samples and 30544 coefficient changes | met | Verilator against the model's record, which crosses every change of gear |
| cal_reset | cal_reset.unknown_outputs | 0 | 0 | met | Icarus, X on every input during reset |
| cal_route | cal_flow.route_violations | 0 | 0 | met | stock flow, sky130hd, 5690 cells |
| cal_setup | cal_flow.setup_slack_ns | at least 0 | 24.86 ns | met | routed, slow and fast Liberty, 5% derate |
| cal_hold | cal_flow.hold_slack_ns | at least 0 | 0.098 ns | met | routed, slow and fast Liberty, 5% derate |
| function_short | stage_short.bad_samples | 0 | 0 | met | five extracted blocks, tt |
| gain_supply | supply_gain.gain_pct_per_10mv | at most 0.05% per 10 mV | 0.039 (tt), 0.059 (ss_cold), 0.076 (ss_hot), 0.028 (ff_cold), 0.039 (ff_hot) | missed, pending | five extracted blocks, four held levels at vdd -+ 20 mV |
| amp_hd3_hot_high_r | amp_sweep.hd3_dbc | at most -44 dBc | -46.6 (ss), -46.5 (ff) dBc worst | met | extracted amplifier and bias, 20 samples at 85 C, 1.62 V, high R and C |
| convergence_tt | model.converge_samples | at most 2^21 | 1507328 | met | model, tt |
| model_limits_sndr | model_limits.sndr_db | at least 57 dB | 62.78 dB worst | met | model alone, 24 stages at the specification's limits from both starts, bank at 2^21 samples |
| model_limits_convergence | model_limits.converge_samples | at most 2^21 (2097152) | 1835008 worst | met | model alone, the same 24 stages by the R12 rule |
| model_limits_inl | model_limits.inl_lsb | at most 1 LSB at 10 b | 0.63 worst | met | model alone, the same 24 stages, bank at 2^21 samples |
| cal_power | cal_flow.power_uw | at most 200 uW | 308.8 uW | missed, pending | routed logic, typical Liberty, gate-level activity of 2^16 samples in the last gear |
| cal_cell_area | cal_flow.cell_area_um2 | at most 50000 um^2 | 49,864 um^2 | met | routed logic, cells without fill and decap |
| sndr_stretch | model.sndr_db | at least 60 dB | 63.47 dB worst (ss_hot) | met, stretch | model |
| noise_stretch | noise.input_uv | at most 150 uV rms | 206 (tt), 180 (ss_cold), 231 (ss_hot), 186 (ff_cold), 242 (ff_hot) | missed, stretch | .noise estimate, five extracted blocks |
| cdac function | stage_short.bad_samples | 0 | 0 at tt, ss_cold and ff_hot | met | five extracted blocks |
| bias_mirror residue_gain | stage_short.gain | 3.5 to 4.5 | 4.003 (tt), 4.199 (ss_cold), 3.735 (ff_hot) | met | five extracted blocks |
| comparator and ladder comp_error | comp_trip.error_mv | at most 30 mV | 3.75 (tt), 5.25 (ss_cold), 4.25 (ff_hot) | met | extracted comparators and ladder, nominal |
| gmr_amp amp_hd3 | amp_sweep.hd3_dbc | at most -44 dBc | -54.4 (tt), -53.5 (ss_cold), -55.2 (ff_hot) | met | extracted amplifier and bias, nominal |
| drc, lvs of the five blocks | | 0 errors, match | 0 errors (KLayout and Magic), match | met | cdac 7,927, comparator 904, ladder 1,551, gmr_amp 3,891, bias_mirror 5,893 um^2 |

The project's own configuration adds nine rows. function_short (stage_short.bad_samples, 0 at tt
on 12 held levels) gives the comparator fault a short check. convergence_tt is the convergence row
at tt alone, so that the dither fault reruns one model run rather than five. The three
model_limits rows run the model alone on 24 stages at the specification's limits (gain 3.5 and
4.5, HD2 and HD3 of -44 dBc of both signs, comparator errors of 30 mV alternating or two seeded
draws of 10 mV sigma, 200 uV of noise) from both starts, and judge the bank in use after 2^21
samples. There alpha3 lies within 18% of the value that a scan finds best for SNDR.
amp_hd3_hot_high_r keeps the headroom case of the crossed corners: amp_hd3 with 20 samples at ss
and ff with high R and C, 85 C and 1.62 V. gain_supply holds the stage gain's change between
vdd - 20 mV and vdd + 20 mV to 0.05% per 10 mV at every corner, from four held levels at each
supply. It is missed at the two ss corners, where the input pair's output resistance against the
load moves the gain, and stands in `signoff/pending` with four recorded attempts. cal_power and
cal_cell_area hold the calibration logic to 200 uW and 50,000 um^2 of cells. Each block's own
configuration judges one row on it at tt, ss_cold and ff_hot, with every drawn block that its
bench touches extracted. The 16 crossings of the specification's ranges are run outside CI by
`make crossed` (design notes, "Crossed corners"), and all of them meet the rows at nominal
devices, with the gain between 3.66 and 4.26.

alpha1 takes every sample, alpha3 the samples above 224 LSB12, where the residue's density ends,
and a quarter of each alpha3 step is taken off alpha1, so that the two loops see the amplifier's
cube with weights far enough apart to settle within 2^21 samples. Each coefficient has its own
gears, counted in blocks of 2^17 updates (design notes, "Estimators at the limits").

The calibration logic draws 308.8 uW at 10 MHz (OpenSTA's groups: 37.7 uW clock network,
54.3 uW sequential, 216.9 uW combinational, with 716 flip-flops and 45 clock gates), down from
2,283 uW before its bank was written in place and its registers gated. The figure is at the
typical Liberty on the routed netlist with nominal RC, with each net's activity from a zero-delay
Verilator run of the routed netlist over samples 2,097,187 to 2,162,722 of the record (the last
gear), so glitch power is not counted. The datapath that works on every sample takes most of it,
and the row stays pending at its best figure, 303.1 uW, with the records of its flow runs (design
notes, "Calibration logic power" and "Calibration logic for the new gears").

The planted faults are caught. Comparator 2 with its threshold taps swapped
(`tests/faults/comparator_taps_swapped.patch`) fails function_short, and neutralising devices drawn
to the output on their own side (`tests/faults/neutralisation_same_side.patch`) fail the
amplifier's LVS. A unit of group 5 drawn onto group 4's bottom-plate line in the DAC
(`tests/faults/cdac_unit_on_next_line.patch`) fails the DAC's LVS. The dither unit's vcm switches
on phi2 instead of phi1, in the DAC's schematic and its layout alike
(`tests/faults/dither_on_vcm_in_phi2.patch`), take the alpha1 loop's signal, so neither start
settles and convergence_tt fails (4259840 samples at tt in a trial run, SNDR 17.7 dB). The alpha2
gate one bit too low in the RTL (`tests/faults/cal_gate_one_bit_low.patch`) fails cal_bit_true.
The noise figure is an estimate from .noise in each phase. Its kT/C part is 87 to 131 uV and its
amplifier part 158 to 203 uV, which includes the input pair's flicker noise down to 1 kHz.

CI misses its budget on this machine. The largest CPU items of the run were the stage ramp at
five corners (76.9 CPU-min, from the times of its run folders), the comparator row's 150 searches
(71.9), the calibration flow with its power run (46.1, of which the flow 40.2), the model bench at
five corners (16.1) and model_match (14.1). stage_ramp, model_match and the comparator row read
2.2, 2.3 and 2.0 times their figures in the last clean-clone run before the blocks were drawn
(34.4, 6.0 and 36.1). Part of that is the extractions, whose coupling capacitors make every time
point dearer: run side by side on a quiet machine, stage_short at tt took 50 CPU-s with the
comparators and ladder extracted against 40 on schematics, and a comparator search 18.5 against
13.8 CPU-s. The rest was not separated from the machine's load. cal_flow started 23 minutes into the run, after the
comparator row's searches, and ran for about 28 minutes, which sets the wall time. The same sources ran at 210 CPU-minutes and 39.5 minutes in an earlier
run of the same evening in which two model runs and the noise bench stopped early (design notes,
"Clean-clone runs on five drawn blocks").

The datasheet with ports, timing, the calibration logic, the results by corner and the curves is
`doc/datasheet.md`. The design notes are in `doc/design_notes.md` and the review of the plan in
`doc/design_review.rst`.

## Getting started

On a fresh machine with the tools below, two commands do the work:

```
make sim      # the stage over its 128-sample ramp at tt, about 10 minutes
make check    # what CI runs: stimulus and record rebuild, layouts, pytest, signoff run
```

`bash .ci/run` installs the Python packages of `requirements.txt` first and then runs
`make check`, prints its CPU and wall time, and ends with the pending list. Other targets are `make layout` (the five blocks' GDS in build/gds), `make flow`
(the calibration logic through the stock OpenROAD flow, results in build/flow), `make plots` (the
datasheet's pictures, from the last `signoff run`), `make crossed` (the 16 crossed corners, about
6 minutes with five simulations at a time, written into the design notes) and `make startup` (the
start-up bench at tt, ss_cold and ff_hot, about 10 minutes).

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. `make check` runs `signoff run` on every configuration in `signoff/` side by side, each with its log in build/. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, and SIGNOFF FAIL fails the build |
| ngspice 45 | every simulation, one thread a run |
| SKY130A under `PDK_ROOT` | nfet_01v8, pfet_01v8 and their low-threshold versions, res_high_po, cap_mim_m3_1 |
| Python 3.11 | post scripts and measurements (numpy), the model (numba, run without a cache), tests (pytest), plots (matplotlib) |
| Icarus Verilog 13 | the calibration logic's reset test, which needs X |
| yosys with read_slang, OpenROAD, OpenROAD-flow-scripts under `FLOW_HOME` | the calibration logic through the stock sky130hd flow |
| Verilator 5 and a C++ compiler | the calibration logic's self-checking bench on the record, and the routed logic's gate-level run that gives the power measurement its activity |
| KLayout Python module | the layout scripts in `layout/`, run by the interpreter in `PYTHON_EXE` |
| Magic, Netgen, KLayout DRC | run by `signoff` for the drawn blocks' DRC, LVS and extraction |

## Repository

| folder | content |
|---|---|
| cells | one subcircuit a block: cdac, comparator, ladder, gmr_amp, bias_mirror |
| stage | the stage top that wires the cells, included by the benches |
| benches | ngspice decks, their post scripts, the comparator search, the model bench and its block runs, model_match, the supply and start-up benches, the crossed-corner runner, `measure/` (the measurements) and the generated dither stimulus |
| model | the bit-true model: word widths (`formats.py`), stage and back end, calibration, record writer |
| rtl | the calibration logic, `nempipe_cal.sv` |
| tb | its benches and their command scripts |
| flow | the OpenROAD flow configuration, constraints and slack script |
| layout | one klayout.db script a block and their shared primitives (`canvas.py`) |
| signoff | the stage's configuration (kind models), one configuration of kind analog for each drawn block, the locked limits and the pending list |
| tests | pytest tests, test inputs in `cases/`, planted faults in `faults/` |
| doc | datasheet, design notes, design review, plots and their generator |

Each bench runs at every corner that a row asks for: tt, ss_cold (ss, 1.62 V, -20 C, high R and
C), ss_hot (ss, 1.62 V, 85 C, low R and C), ff_cold (ff, 1.98 V, -20 C, high R and C) and ff_hot
(ff, 1.98 V, 85 C, low R and C). The source is 200 ohm per side at 0.9 V common mode, the
references are behind 20 ohm, the phases come through 100 ohm with 100 ps edges and the dither is
one bit a cycle from a 16-bit LFSR with a fixed seed.
