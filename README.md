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
on `signoff/gmr_amp.toml` and `signoff/nempipe.toml` side by side, ngspice 45, SKY130A, 8 cores).
`make check` took 135.7 CPU-minutes and 30.3 minutes of wall time, as `.ci/run` prints it. The
machine was about twice as slow as in the earlier run that read 70.4 CPU-minutes: the sources before
the estimators at the limits read 138.9 CPU-minutes and 27.4 minutes on it in the same evening
(design notes, "Clean-clone runs").
gmr_amp ended SIGNOFF PASS in 18 s. nempipe ended SIGNOFF OPEN in 28 min 44 s, because the
calibration logic's power row (cal_power) is missed and stands in `signoff/pending` with its best
figure. Every other row of both configurations is met. The amplifier (gmr_amp) is simulated from
its capacitance-only extraction in every stage and amplifier row. The other four cells are
schematics with estimated wire loads, and they stand in `signoff/pending` as blocks not drawn yet.
Model rows run the bit-true model at the block parameters that the model bench simulates at each
corner. Corner figures are nominal unless the row runs mismatch samples.

| row | figure | limit | result | status | source |
|---|---|---|---|---|---|
| function_tt | stage_ramp.bad_samples | 0 | 0 | met | extracted amplifier, tt |
| function | stage_ramp.bad_samples | 0 | 0 at all five corners | met | extracted amplifier, five corners |
| residue_swing | stage_ramp.residue_peak_v | at most 0.6 V | 0.396 V (ff_cold) | met | extracted amplifier, five corners |
| residue_gain | stage_ramp.gain | 3.5 to 4.5 | 4.081 (tt), 4.171 (ss_cold), 3.778 (ss_hot), 4.218 (ff_cold), 3.843 (ff_hot) | met | extracted amplifier, five corners |
| analog_power | power.analog_uw | at most 300 uW | 221.8 uW (digital 12.1 uW) | met | extracted amplifier, tt |
| amp_hd2 | amp_sweep.hd2_dbc | at most -44 dBc | -64.6 dBc worst (ss_hot) | met | extracted amplifier, 20 samples at five corners |
| amp_hd3 | amp_sweep.hd3_dbc | at most -44 dBc | -53.4 dBc worst (ss_cold) | met | extracted amplifier, 20 samples at five corners |
| comp_error | comp_trip.error_mv | at most 30 mV, 3 sigma | 18.8 (tt), 20.8 (ss_cold), 22.4 (ss_hot), 20.1 (ff_cold), 19.5 (ff_hot) | met | schematic, 30 samples at five corners |
| sndr | model.sndr_db | at least 57 dB | 64.76 (tt), 65.60 (ss_cold), 63.97 (ss_hot), 65.41 (ff_cold), 63.69 (ff_hot) | met | model at each corner's block parameters (extracted amplifier) |
| convergence | model.converge_samples | at most 2^21 (2097152) | 1376256 (tt), 1310720 (ss_cold), 1507328 (ss_hot), 1310720 (ff_cold), 1245184 (ff_hot) | met | model, worse of the starts 4/3.5 and 4/4.5 |
| inl | model.inl_lsb | at most 1 LSB at 10 b | 0.25 (tt), 0.36 (ss_cold), 0.23 (ss_hot), 0.30 (ff_cold), 0.30 (ff_hot) | met | model, ramp histogram of 2^17 samples |
| model_limits_sndr | model_limits.sndr_db | at least 57 dB | 62.78 dB worst (G = 3.5, HD2 positive, HD3 compressive, 30 mV alternating, from 4/4.5) | met | model alone, 24 stages at the specification's limits from both starts, bank at 2^21 samples |
| model_limits_convergence | model_limits.converge_samples | at most 2^21 (2097152) | 1835008 worst | met | model alone, the same 24 stages by the R12 rule |
| model_limits_inl | model_limits.inl_lsb | at most 1 LSB at 10 b | 0.63 worst | met | model alone, the same 24 stages, bank at 2^21 samples |
| model_match | model_match.residue_rms_mv | at most 2 mV | 0.235 mV rms | met | extracted amplifier against the stage model, tt |
| cal_bit_true | cal_rtl.mismatches | 0 | 0 over 2105379 samples and 30544 coefficient changes | met | Verilator against the model's record, which crosses every change of gear |
| cal_reset | cal_reset.unknown_outputs | 0 | 0 | met | Icarus, X on every input during reset |
| cal_route | cal_flow.route_violations | 0 | 0 | met | stock flow, sky130hd, 5690 cells |
| cal_setup | cal_flow.setup_slack_ns | at least 0 | 24.86 ns | met | routed, slow and fast Liberty, 5% derate |
| cal_hold | cal_flow.hold_slack_ns | at least 0 | 0.098 ns | met | routed, slow and fast Liberty, 5% derate |
| cal_power | cal_flow.power_uw | at most 200 uW | 308.8 uW | missed, pending | routed logic, typical Liberty, gate-level activity of 2^16 samples in the last gear |
| cal_cell_area | cal_flow.cell_area_um2 | at most 50000 um^2 | 49,864 um^2 | met | routed logic, cells without fill and decap |
| sndr_stretch | model.sndr_db | at least 60 dB | 63.69 dB worst (ff_hot) | met, stretch | model |
| noise_stretch | noise.input_uv | at most 150 uV rms | 210 (tt), 182 (ss_cold), 233 (ss_hot), 190 (ff_cold), 245 (ff_hot) | missed, stretch | .noise estimate, extracted amplifier, five corners |
| gmr_amp amp_hd3 | amp_sweep.hd3_dbc | at most -44 dBc | -57.0 (tt), -55.4 (ss_cold), -57.7 (ff_hot) | met | extracted amplifier alone, nominal |
| gmr_amp drc, lvs | | 0 errors, match | 0 errors (KLayout and Magic), match | met | drawn amplifier, 4416 um^2 |

The project's own configuration adds eight rows. function_short (stage_short.bad_samples, 0 at tt
on 12 held levels) gives the comparator fault a short check. convergence_tt is the convergence row
at tt alone (1376256 samples), so that the dither fault reruns one model run rather than five.
The three model_limits rows run the model alone on 24 stages at the specification's limits (gain
3.5 and 4.5, HD2 and HD3 of -44 dBc of both signs, comparator errors of 30 mV alternating or two
seeded draws of 10 mV sigma, 200 uV of noise) from both starts, and judge the bank in use after
2^21 samples. There alpha3 lies within 18% of the value that a scan finds best for SNDR.
amp_hd3_hot_high_r keeps the headroom case of the crossed corners: amp_hd3 with 20 samples at ss
and ff with high R and C, 85 C and 1.62 V, where it reads -47.6 dBc at worst against -44.
cal_power and cal_cell_area hold the calibration logic to 200 uW and 50,000 um^2 of cells. The 16
crossings of the specification's ranges are run outside CI by `make crossed` (design notes,
"Crossed corners"), and all of them meet the rows at nominal devices, with the gain between 3.69
and 4.32.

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
amplifier's LVS. The dither unit's vcm switches on phi2 instead of phi1
(`tests/faults/dither_on_vcm_in_phi2.patch`) take the alpha1 loop's signal, so neither start
settles and convergence_tt fails (4259840 samples at tt in a trial run, SNDR 17 dB). The
alpha2 gate one bit too low in the RTL (`tests/faults/cal_gate_one_bit_low.patch`) fails
cal_bit_true. The noise figure is an estimate from .noise in each phase. Its kT/C part is 92 to
139 uV and its amplifier part 157 to 201 uV, which includes the input pair's flicker noise down to
1 kHz.

The largest CPU items of that run were the calibration flow with its power run (35.5 CPU-min, of
which detailed routing 22.9), the comparator row's 150 searches (36.1), the stage ramp at five
corners (34.4), the model bench at five corners (8.7) and model_match (6.0), with the decks' times
read from their run folders. model_limits took 1.3 CPU-min and cal_rtl, now in Verilator, 0.7. The
stage benches run at reltol 1e-3 and the comparator search starts with a doubling reach; each was
compared with the old method at its worst corner (design notes, "CI time").

The datasheet with ports, timing, the calibration logic, the results by corner and the curves is
`doc/datasheet.md`. The design notes are in `doc/design_notes.md` and the review of the plan in
`doc/design_review.rst`.

## Getting started

On a fresh machine with the tools below, two commands do the work:

```
make sim      # the stage over its 128-sample ramp at tt, about 4 minutes
make check    # what CI runs: stimulus and record rebuild, amplifier layout, pytest, signoff run
```

`bash .ci/run` installs the Python packages of `requirements.txt` first and then runs
`make check`, prints its CPU and wall time, and ends with the pending list. Other targets are `make layout` (the amplifier's GDS in build/gds), `make flow`
(the calibration logic through the stock OpenROAD flow, results in build/flow), `make plots` (the
datasheet's pictures, from the last `signoff run`) and `make crossed` (the 16 crossed corners,
about 16 minutes with two simulations at a time, written into the design notes).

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
| KLayout Python module | `layout/gmr_amp.py`, run by the interpreter in `PYTHON_EXE` |
| Magic, Netgen, KLayout DRC | run by `signoff` for the drawn amplifier's DRC, LVS and extraction |

## Repository

| folder | content |
|---|---|
| cells | one subcircuit a block: cdac, comparator, ladder, gmr_amp, bias_mirror |
| stage | the stage top that wires the cells, included by the benches |
| benches | ngspice decks, their post scripts, the comparator search, the model bench and its block runs, model_match, the crossed-corner runner, `measure/` (the measurements) and the generated dither stimulus |
| model | the bit-true model: word widths (`formats.py`), stage and back end, calibration, record writer |
| rtl | the calibration logic, `nempipe_cal.sv` |
| tb | its benches and their command scripts |
| flow | the OpenROAD flow configuration, constraints and slack script |
| layout | the amplifier core as a klayout.db script |
| signoff | the two configurations (the stage, kind models, and the drawn amplifier, kind analog), the locked limits and the pending list |
| tests | pytest tests, test inputs in `cases/`, planted faults in `faults/` |
| doc | datasheet, design notes, design review, plots and their generator |

Each bench runs at every corner that a row asks for: tt, ss_cold (ss, 1.62 V, -20 C, high R and
C), ss_hot (ss, 1.62 V, 85 C, low R and C), ff_cold (ff, 1.98 V, -20 C, high R and C) and ff_hot
(ff, 1.98 V, 85 C, low R and C). The source is 200 ohm per side at 0.9 V common mode, the
references are behind 20 ohm, the phases come through 100 ohm with 100 ps edges and the dither is
one bit a cycle from a 16-bit LFSR with a fixed seed.
