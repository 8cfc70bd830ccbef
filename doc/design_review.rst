Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification
and the plan, worked concrete cases through it by reading and arithmetic, and reported the faults
they could show. A second reading of the plan added R12. R13 to R16 came from reading the landed
stage: its netlists, the stage-ramp waveforms of a CI run at every corner, and a least-squares fit of
the residue against the amplifier input with one offset per code. R17 to R19 came from working the
model, the calibration and the CI time through by arithmetic. The table keeps each finding, the
change it made, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - The output formula removed the dither twice. At vin = +100 mV and n = 4 the output read
       62.5 mV with dith = 1 and 137.5 mV with dith = 0, so SNDR fell to about 21 dB and a
       dither-correlated alpha1 loop had no zero.
     - Output = 512(n - 3.5) + corrected residue + dither. D_LMS removes the dither with the
       same sign.
     - tests/test_calibration.py (an ideal stage rebuilds the input within one LSB12 for both
       dither values), model.sndr_db at five corners and cal_rtl.mismatches. The stage bench
       rebuilds the input as DAC + dither + residue/G (stage_ramp.bad_samples).
   * - R2
     - serious
     - Bottom-plate sampling inverts, so with a non-inverting amplifier the stage gain reads
       -4.0 and a model built on the signed a1 misses the transistors by 350 mV a sample.
     - gmr_amp inverts (outp is the drain of the inp device). The model uses G = -a1 beta.
     - stage_ramp.gain (positive, 3.5 to 4.5), the signed a1 printed by amp_sweep, and
       model_match.residue_rms_mv.
   * - R3
     - serious
     - A strobe at 44 ns kicks about 31 fC onto each input line before the top-plate switch has
       opened, and the DAC keeps a code-dependent error that redundancy cannot remove.
     - The strobe rises at 44.5 ns, 0.5 ns after the sampling edge. The skew is budgeted.
     - stage_ramp.bad_samples (input rebuilt within 10 mV) and comp_trip.error_mv, which
       includes kickback.
   * - R4
     - serious
     - With the tail fixed by iref the gain follows gm x R. Pairing the resistor corner with the
       MOS corner put G near 4.5 at ss_cold and 3.45 at ff_hot.
     - The corners pair high R and C with -20 C and low R and C with 85 C. The pair is
       degenerated to x >= 2.
     - residue_gain at all five corners (figures in the README).
   * - R5
     - serious
     - A gate at 256 LSB12 on alpha2 and alpha3 sat at the edge of the ideal residue, where the
       dither sign always equals the error sign, and alpha3 ran to its limit.
     - The gates are on the dither-free residue: alpha2 above 64 LSB12, alpha3 above 224 LSB12
       (R20).
     - tests/test_model.py: with HD2 = HD3 = 0 the estimates stay near zero, alpha2 converges to
       within 15% of a known HD2 of either sign, and alpha3 arrives within 25% of the SNDR-best
       value of a known HD3 of either sign after 2^21 updates, with SNDR within 1 dB of the best
       coefficients'. model.sndr_db at five corners and model_limits.sndr_db.
   * - R6
     - serious
     - One LMS step cannot both converge from a 27% alpha1 error in 2^21 samples and hold alpha1
       within 0.3%, so a 0.5 dB convergence test never passes.
     - Two step sizes (2^-22, then 2^-26), correction from averaged coefficients, convergence
       judged within 1 dB of the value at 2^22 samples.
     - model.converge_samples from both ends at every corner. The kept schedule is alpha1 alone at
       2^-23 for 2^19 samples, then all three at 2^-26 (design notes, "Calibration schedule").
   * - R7
     - serious
     - Noise was budgeted as kT/C on C_T alone. Referred to the input it is 2kT/(beta C_T),
       139 uV at 27 C and 152 uV at 85 C, and the amplifier adds 105 to 120 uV.
     - Budget corrected. The 150 uV stretch row is out of reach at 85 C by kT/C alone. No tail
       current is spent on noise.
     - The noise bench prints its kT/C part (ktc_uv) and amplifier part (amp_uv) apart.
   * - R8
     - serious
     - A 1 mV-per-strobe ramp through seven thresholds costs about 21,600 CPU-s for the
       comparator row, which puts CI near 50 minutes.
     - Coarse-then-fine staircase around each threshold, at most 150 strobes a sample.
     - comp_trip prints the strobes used. The wall time of the whole run is in the README.
   * - R9
     - minor
     - Reading the residue at 95 ns, as the tails turn off, moves it by more than an output LSB
       for 10 ps of skew.
     - The residue is read at 94 ns.
     - stage_ramp (read at 94 ns) and model_match.residue_rms_mv.
   * - R10
     - minor
     - Precomputed entries rewritten one a cycle mixed old and new alpha1 for 28 cycles, and
       never finished for N < 32.
     - First a shadow bank swapped in one cycle. Since R21 the one bank is rewritten in place
       within 35 clocks of each 64-sample window, and the model follows the same write order. In
       the last gear an average moves by about one LSB a window, so the mixed entries cost far
       less than the loop's own noise. N >= 32.
     - cal_rtl.mismatches on a record of 2^19 + 8192 samples, which crosses every window's
       precompute and the change of step size, and model.sndr_db at five corners.
   * - R11
     - minor
     - The SNDR budget used the full-scale figure, quantisation at G = 4 and no LUT word width.
     - Budget corrected to about 61 dB. The LUT index is the 3 and 4 MSBs of a 9-bit
       magnitude.
     - model.sndr_db and tests/test_model.py (LUT entries at the bin centres, and the largest LUT
       error on a known cubic against its value by hand).
   * - R12
     - serious
     - A calibration stuck at its start passes the convergence figure. At G = 3.5 from the
       alpha1 = 4/4.5 start, the 22% error on a 43 mV rms residue leaves SNDR near 32 dB at
       every checkpoint, each within 1 dB of the last, so converge_samples reports the first
       checkpoint. model.sndr_db, run from the other start, can still read 61 dB.
     - A start counts as converged only at a checkpoint from which SNDR stays within 1 dB of
       its 2^22 value and at or above 57 dB. A start that never gets there reports a failing
       count. model.sndr_db is the worse of the two starts.
     - model.converge_samples and model.sndr_db. benches/measure/convergence.py holds the rule,
       and tests/test_convergence.py tries it on a stuck estimator, a converging one and one that
       converges and then drifts. The planted dither fault leaves both starts unsettled.
   * - R13
     - serious
     - The gain spread leaves nothing for extraction. residue_gain is 3.497 at ss_hot on the
       schematic, 0.003 under the row. At ss_hot every fF added at an amplifier input costs about
       0.16% of G, and coupling from an input to the drain on its own side counts 1 + A times
       (about 5), which the cross-coupled neutralisation does not cancel.
     - The spread had two causes, measured apart. MIM neutralisation capacitors moved 18% with
       the MIM corner, so the amplifier's input capacitance ran from 26 fF cold to 62 fF hot. With
       the tail fixed by iref, gm x R_S followed temperature and the resistor corner. Off NMOS
       devices now neutralise the pair's Cgd and track it over process (46 to 50 fF over the
       corners), and bias_mirror copies a Widlar current from iref, so the tail rises with T and
       falls with R. The spread is centred on the row with the amplifier drawn and extracted.
     - residue_gain at five corners on the extracted amplifier (figures in the README). The
       attempts and their figures are in the design notes.
   * - R14
     - serious
     - A model built on the static sweep and ideal DAC levels misses model_match. The stage's DAC
       levels are 0.1% off ideal (0.6 mV a code step at the output at tt, from a least-squares
       fit of the ramp with one offset per code), which alone takes 1.35 mV rms of the 2 mV.
     - The model takes the DAC and dither weights from a short stage run at the corner.
     - model_match.residue_rms_mv. benches/stage_weights.sp holds each code with both dither
       values, and benches/measure/weights.py fits beta, the eight levels and the dither
       (tests/test_weights.py).
   * - R15
     - minor
     - The noise bench read G = 4.68 at ss_cold against 4.39 in stage_ramp, so the
       input-referred noise that the model takes would be scaled by the wrong gain. The 1e12 ohm
       resistors that held the floating top plates for .op let leakage set them at 0.907 V
       instead of the stage's 1.041 V, with the tail cascode out of saturation.
     - The bench reads the top plates' common mode at 94 ns of a three-conversion transient in
       the same deck and holds them there through 1e9 H inductors for the phi2 runs. It prints
       top_cm_v, beta, amp_gain and gain.
     - noise.gain against stage_ramp.gain at five corners, within 0.3% (design notes). The bench
       fails when its phi2 operating point is more than 1 mV off the transient's common mode.
   * - R16
     - minor
     - comp_trip runs at reltol 1e-3 against the project's 1e-4. The two were shown equal on two
       mismatch samples at tt only, while the largest error is at ss_hot.
     - Both tolerances were run at ss_hot on the nominal sample and two mismatch samples. All 21
       trips agreed within one 0.5 mV step (8 differed by one step, each time closer to
       mid-scale at 1e-3), so 1e-3 stays, at 19 to 23 CPU-s a sample against 43 to 45.
     - comp_error at five corners with 30 samples.
   * - R17
     - serious
     - "Sign LMS" without its update law can be built as sign-sign. With steps of 2^-22 for
       2^19 samples and then 2^-26, alpha1 moves at most 0.148 in 2^21 samples, against the
       0.255 needed from the 4/4.5 start at G = 3.5.
     - The update of equations (3) and (5) of "A Low-Cost and Low-Latency Inter-Stage
       Nonlinearity Error Calibration Algorithm for Pipelined ADCs": the dither's sign times the
       error's value.
     - model.converge_samples from both starts and cal_rtl.mismatches (the RTL follows the same
       law bit for bit).
   * - R18
     - minor
     - At ff_cold (G = 4.45) with 30 mV comparator errors, abs(alpha1 x D_RES) reaches 537 from
       the 4/3.5 start, beyond the 9-bit LUT index. A wrapped index reads the entry for zero and
       biases the alpha2 and alpha3 updates.
     - The magnitude saturates at 511 in the model and the RTL.
     - tests/test_calibration.py (the record's stage at G = 4.45 from the 4/3.5 start reaches the
       saturated index) and cal_rtl.mismatches on that record.
   * - R19
     - serious
     - CI would take about 42 minutes. ``make check`` took about 28 minutes for the stage's
       configuration: 15 for the rows on all 8 cores and 13 for the planted fault's rerun of the
       12-minute stage ramp. The model benches, model_match, the flow and the drawn amplifier's
       configuration add about 14 more.
     - Faults are aimed at short benches. The swapped comparator taps now fail function_short, a
       project row on 12 held levels at tt (about 1.5 CPU-min), instead of a rerun of the
       12-minute ramp, and the layout fault fails the amplifier's LVS. A model row can take the
       comparator fault once the model sees the trips. A longer largest time step did not shorten
       the stage transients (54 CPU-s at 2, 4 and 8 ns on a 13-cycle run), so the ramp keeps 2 ns.
     - The CI wall time of each configuration, recorded with the results. With the model, the
       logic and the flow built, the clean-clone run took 52 minutes (another OpenROAD run held
       two cores): gmr_amp under half a minute, nempipe 43.6 minutes of rows and 7.4 of faults.
       The flow costs 62 CPU-min and starts 20 minutes in, after the rows before it in the limits
       file, so the run stays above the 30-minute aim.

Review of the whole stage as built
----------------------------------

R20 to R29 came from a review of the finished stage: a clean-clone CI run, the model run on
parameter sets at the specification's limits, a gate-level power simulation of the routed
calibration logic on the project's own record, stage_short runs at ss_cold, tt, ff_hot and one hot
crossing with extra nodes saved, probes of the bias and its start-up, and a read of the drawn
amplifier. R30 to R37 came from a reading of the next plan, by arithmetic and short runs of the
model's calibration loop. Where a cover names a part that is not built yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R20
     - serious
     - alpha1 and alpha3 share one dither correlation and 74% of the samples pass the gate, so
       alpha1 absorbs the mean cubic slope and alpha3 reaches only 0 to 20% of its value in 2^22
       samples. At HD2 = HD3 = -44 dBc, G = 3.5 or 4.5 and 30 mV alternating comparator errors
       the model reads 53.7 to 54.7 dB at 2^21 samples, never converges by the R12 rule, and has
       INL of 1.3 to 1.9 LSB, while ideal coefficients give 61.7 to 64.2 dB.
     - alpha1 takes every sample and alpha3 only those above 224 LSB12, where the residue's
       density ends and alpha3's row of the drive matrix is furthest from alpha1's. Each alpha3
       step is also taken off alpha1 at a quarter, so that alpha1 follows the mean slope that
       alpha3 adds. Gears for each coefficient (R31).
     - model_limits rows on 24 stages at the limits from both starts (model_limits_sndr,
       model_limits_convergence, model_limits_inl): 62.78 dB, 1,835,008 samples and 0.63 LSB at
       2^21 samples, and the R5 test on alpha3's arrival.
   * - R21
     - serious
     - The calibration logic drew about 2.3 mW at 10 MHz (gate-level activity from the record,
       routed, typical Liberty), ten times the stage's analog power: 0.95 mW in the clock tree
       and 0.67 mW in the 1,424 flip-flops of the two banks, which changed a few cycles in 64.
       It had 11,309 cells in a 305,808 um^2 core.
     - One bank rewritten in place under clock gates, 8 stored weights, alpha2 and alpha3
       saturated at +-1/4, words trimmed at the top, averages kept to the bits the precompute
       reads, and a clock tree without dummy loads or latency balance. The routed logic went from
       2,283 to 303.1 uW and from 138,668 to 47,566 um^2 of cells (cal_flow in the clean-clone CI
       run, design notes).
     - cal_flow.power_uw (project row cal_power, pending at 303.1 uW with its flow runs) and
       cal_flow.cell_area_um2 (project row cal_cell_area).
   * - R22
     - serious
     - CI took 53 minutes and about 236 CPU-minutes on 8 cores (flow 66, comparator row 52,
       stage ramp 63, model bench 15, model_match 12, dither fault 15), which a 2-core CI machine
       cannot finish within its 120-minute limit.
     - The stage benches run at reltol 1e-3 and the comparator search starts with a doubling
       reach, each compared with the old method at its worst corner. The dither fault reruns a
       one-corner copy of convergence, the configurations run side by side, and the logic routes
       in about a third of the flow's old CPU time.
     - The CPU and wall time that ``.ci/run`` prints (70.4 CPU-minutes and 15.8 minutes on 8
       cores in the clean-clone run of the README), and the comparisons in the design notes
       ("CI time").
   * - R23
     - serious
     - At 1.62 V the bias's PMOS fold leaves the Widlar device 55 to 97 mV of V_DS, so the tail
       moves by 90 to 153 %/V and the stage gain by 0.47% per 10 mV at ss_cold. The cascode drop
       falls to 0.135 V, and at ss, 1.62 V, 85 C with high R and C a tail unit is in triode.
     - The fold is now xp1 16/8 and xp2 48/8, which leaves xm2 0.19 V or more of V_DS at
       1.62 V and takes the tail's slope there to 5 to 8 %/V. R_E (72 kohm) and the cascode drop
       centre the tail again and keep a tail unit in saturation at the hot crossing. R_S and the
       loads were then lowered by 20% and 11%, which centres the gain with the drawn DAC and
       keeps the pair's headroom at the hot crossing (design notes, "Bias repairs and layout" and
       "The stage on five drawn blocks").
     - Project row gain_supply (supply_gain bench, at most 0.05% per 10 mV at every corner):
       0.039 to 0.076% per 10 mV over the corners in the clean-clone run, against 0.47% at
       ss_cold before the repair. It is missed at the two ss corners, where the input pair's output resistance against the
       load moves the gain, and stands in ``signoff/pending`` with its best figure and four
       recorded attempts. The stage rows and amp_hd3_hot_high_r cover the recentring.
   * - R24
     - minor
     - The residue's common mode is neither controlled nor stated: 0.74 to 1.31 V at the read
       over the corners and crossings, and vdda in phi1. A later stage driven by this one would
       carry the difference onto its top plates.
     - Stated in the datasheet from stage_short runs at the five corners and the hot crossings,
       which now print the common mode at the read.
     - stage_short's residue_cm_min_v and residue_cm_max_v; datasheet, "Interface".
   * - R25
     - minor
     - After iref appears the gain takes about 2.6 us to settle (vbn charging 10 pF at about
       4 uA, ss_cold), and the first conversion after a clock restart is 0.2 to 0.26% high.
     - A start-up bench (``benches/startup.sp``, ``make startup``) and datasheet figures. No
       precharge was added: the larger bias decoupling is MOS capacitance, and a precharge of the
       tail nodes would have to carry the tail current.
     - startup bench at tt, ss_cold and ff_hot; datasheet, "Interface".
   * - R26
     - minor
     - The amplifier's degeneration halves and loads are drawn side by side (dummy, a, b, dummy),
       so a linear gradient is not cancelled.
     - Each half of R_S and each load is two parallel pieces, drawn d a b b a d.
     - gmr_amp's DRC and LVS, its amp_hd3 row, and the stage's amplifier mismatch rows.
   * - R27
     - minor
     - The bias decoupling takes 5,800 um^2 of MIM, more than the drawn amplifier, and the tail
       nodes fall to 0 V in phi1, so each phi2 starts with a kick that is still decaying at the
       read (vbc 4.8 to 6.7 mV high at 94 ns).
     - Each MIM now sits over an nfet that covers it: vbn has 11.7 pF and vbc 2.8 pF in about
       1,740 um^2, and vbc's larger capacitance halves the residue's movement from 90 to 94 ns
       (27 against 62 uV at ff_hot). The drawn bias is 5,893 um^2.
     - bias_mirror drawn, DRC and LVS clean, with its residue_gain row (``signoff/bias_mirror.toml``)
       and every stage row on its extraction.
   * - R28
     - minor
     - The references are ideal sources behind 20 ohm, and the reference charge per conversion
       is not stated (vrefp dips to 1.1825 V at ff_hot).
     - Charge per conversion, peak current and the dip of each reference in the datasheet.
     - stage_short's vrefp and vrefn figures; datasheet, "Interface".
   * - R29
     - minor
     - The gain moves by 0.21 to 0.34% per 10 mV of vcmx just below 1.05 V, and no vcmx
       tolerance is given.
     - The datasheet gives the gain's slope against vcmx at the extremes and the vcmx tolerance
       that keeps the gain row's margin.
     - stage_short runs at vcmx 1.04 and 1.06 V; datasheet, "Interface".
   * - R30
     - serious
     - alpha1 taken from the samples under the gate has no drive, because the dither shifts a
       flat density and leaves its mean at zero. Under 64 LSB12 the drive per unit error is +1.0
       (G = 3.5) and -6.5 (G = 4.5) against -58 and -75 over all samples, and in the model
       alpha1 walked away from its target while alpha3 hit its rail (27 dB at 2^21).
     - Sample sets chosen from the measured drive matrix at the limit stages, never alpha1 from
       under the gate alone. A band of alpha3 inside the residue (64 to 144 LSB12, step negated)
       and alpha1 from above 192 LSB12 were tried on the model and diverged (design notes,
       "Estimators at the limits").
     - tests/test_model.py prints the drive matrix at two limit stages and three gears and
       checks that each loop pulls its own coefficient back, that alpha1's and alpha3's rows
       are far from parallel (1 - cross/own drives above 0.3, against -0.1 to 0.03 for the old
       sets) and that the pair with alpha3's share in alpha1 settles. model_limits rows.
   * - R31
     - serious
     - One step per coefficient cannot meet the R12 rule at the limits, and a 20% alpha3 error
       costs about 2 dB. Single-gear runs wandered between 57.0 and 62.3 dB after 2^21 samples.
     - Gears for every coefficient, counted in blocks of 2^17 updates: alpha1 from 2^-21 down to
       2^-28, alpha2 from 2^-22 to 2^-26, alpha3 from 2^-21 to 2^-26 after two blocks idle. The
       RTL record crosses every gear change. At 2^21 samples alpha3 lies within 18% of its
       SNDR-best value at the limit stages (median 4.8%), and SNDR within 1.1 dB of the best
       coefficients' (median 0.46 dB), so the 5% aim was not met and the test holds alpha3 to
       25% and SNDR to 1 dB (design notes, "Estimators at the limits").
     - model_limits_convergence (1,835,008 samples worst, model), the R5 test on alpha3's
       arrival, cal_rtl.mismatches over the record of 2,105,379 samples.
   * - R32
     - serious
     - 200 uW is out of reach with the bank and precompute levers alone: about 214 flip-flops stay
       clocked every cycle at about 0.58 uW each, plus about 125 uW of switching, with the
       averaging about 43% of it.
     - Clock gates on the bank, the precompute, the averages and the estimators, with an
       estimator's top bits clocked only on a carry, and window sums kept as offsets from the
       average in use. 22 of the 714 flip-flops stay on the ungated clock.
     - cal_flow.power_uw, pending at 303.1 uW. The datapath that works on every sample draws
       192 uW of it (design notes, "Calibration logic power").
   * - R33
     - serious
     - A precompute in a slower clock domain contradicts the single clock, and at a quarter rate
       its 18 steps take 72 cycles against N = 64, so the swap never happens or the last LUT3
       entry is never written.
     - The precompute runs under an enable on the one clock, 35 steps against the 62 that the
       window allows, and rewrites the one bank in the order that the model follows. The RTL
       stops at elaboration when the schedule does not fit the window.
     - cal_rtl.mismatches over the 532,480-sample record, which crosses the gear change and
       every window's precompute, and cal_reset.
   * - R34
     - serious
     - The CI budget had no room for the drawn blocks (about 15 CPU-minutes of rows, DRC, LVS and
       extraction, plus the supply row and a slower extracted stage), ``make signoff`` ran the
       configurations one after another, and a power measurement over the whole record would add
       gigabytes of activity.
     - The configurations run side by side in ``make signoff``, each verdict checked. The power
       activity comes from a window of 2^16 cycles in the last gear. The supply row runs four held
       levels at two supplies, about half a CPU-minute a corner.
     - The CPU and wall time that ``.ci/run`` prints. With the five blocks drawn the clean-clone run
       took 260.8 CPU-minutes and 49.0 minutes on 8 cores, over the budget: simulating the
       extractions made the stage ramp, model_match and the comparator row about twice as
       costly, which the plan's estimate of 15 CPU-minutes left out (design notes, "Clean-clone
       runs on five drawn blocks").
   * - R35
     - minor
     - A block configuration that simulates the other drawn blocks as schematics runs them
       without the wire loads that were removed when they were drawn.
     - A block configuration lists every drawn block that its bench touches, with its layout key.
     - ``signoff/cdac.toml`` and ``signoff/bias_mirror.toml`` list all five blocks,
       ``signoff/comparator.toml`` and ``signoff/ladder.toml`` both comparator and ladder, and
       ``signoff/gmr_amp.toml`` the amplifier and the bias that amp_sweep biases it from.
   * - R36
     - minor
     - A 100,000 um^2 core at the flow's 40% utilisation leaves 40,000 um^2 for cells, while the
       flip-flops that the levers keep take about 22,000 um^2.
     - The budget is on cell area, 50,000 um^2 at a utilisation that routes.
     - cal_flow.cell_area_um2 (project row cal_cell_area), 47,566 um^2 at 40% utilisation.
   * - R37
     - minor
     - The limit set held only compressive HD3, while the specification bounds its magnitude.
       Expansive HD3 gives alpha3 of about -0.076 and a residue of about 0.595 V at G = 4.5.
     - model_limits covers HD3 of both signs.
     - model_limits rows, whose 24 stages hold both signs of HD2 and HD3.
   * - R38
     - minor
     - The documents called comp_error the comparators' 3 sigma error. The row takes mean plus
       three standard deviations of each sample's largest of seven errors, not any comparator's own.
     - README, datasheet and design notes name the statistic.
     - Documents only.
