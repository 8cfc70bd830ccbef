# nempipe

nempipe is analog IP for SKY130: the first stage of a 10 MS/s, 12-bit pipelined ADC for a
low-power image-sensor readout. It replaces the closed-loop MDAC with an open-loop dynamic Gm-R
residue amplifier, which draws current only in the amplify phase. A 3-bit flash with one bit of
redundancy picks the coarse code, a bottom-plate-sampled MIM capacitor DAC subtracts it with a
one-bit dither, and the amplifier multiplies the remainder by about 4 into a 200 fF per side load.
The amplifier's gain drift, HD2 and HD3 are to be corrected after the stage by a LUT and
precomputation calibration with no multiplier in the conversion path ("A Low-Cost and Low-Latency
Inter-Stage Nonlinearity Error Calibration Algorithm for Pipelined ADCs", Electronics Letters,
2025, sections 2 and 3). The stage is built as transistors. The bit-true model, the calibration
logic and the amplifier layout are not built yet.

```
 vinp,vinn --200R--+--> cdac (33 MIM units a side) --topp,topn--> gmr_amp --outp,outn--> 200 fF a side
                   |      ^ q1..q7, dith, phi1, phi1e, phi2              ^ vbn, vbc
                   +--> comparator x7 (strobe) --q1..q7-->               bias_mirror <-- iref 10 uA
 vrefp,vrefn --> ladder --tap1..tap7--> comparators
```

## Results

From one `signoff run signoff/nempipe.toml` on the schematic of all five cells with estimated wire
loads (ngspice 45, SKY130A, 8 cores, 25 min 18 s wall and 127 CPU-min for the whole run with its
planted fault). The verdict was SIGNOFF OPEN: every row that fails stands in `signoff/pending`.
Corner figures are nominal unless the row runs mismatch samples.

| row | figure | limit | result | status | source |
|---|---|---|---|---|---|
| function_tt | stage_ramp.bad_samples | 0 | 0 | met | schematic, tt |
| function | stage_ramp.bad_samples | 0 | 0 at all five corners | met | schematic, five corners |
| residue_swing | stage_ramp.residue_peak_v | at most 0.6 V | 0.418 V (ff_cold) | met | schematic, five corners |
| residue_gain | stage_ramp.gain | 3.5 to 4.5 | 4.005 (tt), 4.391 (ss_cold), 3.497 (ss_hot), 4.451 (ff_cold), 3.518 (ff_hot) | missed at ss_hot, pending | schematic, five corners |
| analog_power | power.analog_uw | at most 300 uW | 215.8 uW (digital 11.8 uW) | met | schematic, tt |
| amp_hd2 | amp_sweep.hd2_dbc | at most -44 dBc | -62.9 dBc worst (ss_cold) | met | schematic, 20 samples at five corners |
| amp_hd3 | amp_sweep.hd3_dbc | at most -44 dBc | -52.6 dBc worst (ss_cold) | met | schematic, 20 samples at five corners |
| comp_error | comp_trip.error_mv | at most 30 mV, 3 sigma | 18.8 (tt), 20.8 (ss_cold), 22.3 (ss_hot), 20.1 (ff_cold), 19.3 (ff_hot) | met | schematic, 30 samples at five corners |
| sndr | model.sndr_db | at least 57 dB | not measured | pending, model not built | |
| convergence | model.converge_samples | at most 2^21 | not measured | pending, model not built | |
| inl | model.inl_lsb | at most 1 LSB at 10 b | not measured | pending, model not built | |
| model_match | model_match.residue_rms_mv | at most 2 mV | not measured | pending, model not built | |
| cal_bit_true | cal_rtl.mismatches | 0 | not measured | pending, logic not built | |
| cal_reset | cal_reset.unknown_outputs | 0 | not measured | pending, logic not built | |
| cal_route | cal_flow.route_violations | 0 | not measured | pending, logic not built | |
| cal_setup | cal_flow.setup_slack_ns | at least 0 | not measured | pending, logic not built | |
| cal_hold | cal_flow.hold_slack_ns | at least 0 | not measured | pending, logic not built | |
| sndr_stretch | model.sndr_db | at least 60 dB | not measured | stretch | |
| noise_stretch | noise.input_uv | at most 150 uV rms | 224 (tt), 187 (ss_cold), 260 (ss_hot), 209 (ff_cold), 261 (ff_hot) | missed, stretch | schematic .noise estimate, five corners |

The planted fault (comparator 2 with its threshold taps swapped, `tests/faults/`) fails
function_tt as it must. The noise figure is an estimate from .noise in each phase. Its kT/C part
is 94 to 140 uV and its amplifier part 161 to 221 uV, which includes the input pair's flicker noise
down to 1 kHz. The comparator row ran its 150 searches in 2,960 CPU-s (about 20 CPU-s each).

The datasheet with ports, timing and the main curve is `doc/datasheet.md`. The design notes are
in `doc/design_notes.md` and the review of the plan in `doc/design_review.rst`.

## Getting started

On a fresh machine with the tools below, two commands do the work:

```
make sim      # the stage over its 128-sample ramp at tt, about 12 minutes
make check    # what CI runs: stimulus rebuild, pytest, signoff run, pending list
```

`bash .ci/run` installs the Python packages of `requirements.txt` first and then runs
`make check`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. `make check` runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, and SIGNOFF FAIL fails the build |
| ngspice 45 | every simulation, one thread a run |
| SKY130A under `PDK_ROOT` | nfet_01v8, pfet_01v8 and their low-threshold versions, res_high_po, cap_mim_m3_1 |
| Python 3.11 | post scripts and measurements (numpy), tests (pytest), plots (matplotlib) |

## Repository

| folder | content |
|---|---|
| cells | one subcircuit a block: cdac, comparator, ladder, gmr_amp, bias_mirror |
| stage | the stage top that wires the cells, included by the benches |
| benches | ngspice decks, their post scripts, the comparator search, `measure/` (the measurements) and the generated dither stimulus |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, test inputs in `cases/`, planted faults in `faults/` |
| doc | datasheet, design notes, design review, plots and their generator |

Each bench runs at every corner that a row asks for: tt, ss_cold (ss, 1.62 V, -20 C, high R and
C), ss_hot (ss, 1.62 V, 85 C, low R and C), ff_cold (ff, 1.98 V, -20 C, high R and C) and ff_hot
(ff, 1.98 V, 85 C, low R and C). The source is 200 ohm per side at 0.9 V common mode, the
references are behind 20 ohm, the phases come through 100 ohm with 100 ps edges and the dither is
one bit a cycle from a 16-bit LFSR with a fixed seed.
