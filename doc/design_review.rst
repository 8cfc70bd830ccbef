Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification
and the plan, worked concrete cases through it by reading and arithmetic, and reported the faults
they could show. A second reading of the plan added R12. The table keeps each finding, the change
it made, and the test or run that covers it. Where the cover comes with a part that is not built
yet, the row says so, and that part stands in ``signoff/pending``.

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
     - Model and calibration logic, not built yet: a model test on an ideal stage (both dither
       values rebuild the input within one LSB12), model.sndr_db and cal_rtl.mismatches.
       The stage bench already rebuilds the input as DAC + dither + residue/G
       (stage_ramp.bad_samples).
   * - R2
     - serious
     - Bottom-plate sampling inverts, so with a non-inverting amplifier the stage gain reads
       -4.0 and a model built on the signed a1 misses the transistors by 350 mV a sample.
     - gmr_amp inverts (outp is the drain of the inp device). The model will use G = -a1 beta.
     - stage_ramp.gain (positive, 3.5 to 4.5) and the signed a1 printed by amp_sweep.
       model_match.residue_rms_mv comes with the model.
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
     - The gate is on the dither-free residue at 64 LSB12.
     - Model, not built yet: a test with HD2 = HD3 = 0 (estimates stay near zero) and with known
       HD (they converge to it).
   * - R6
     - serious
     - One LMS step cannot both converge from a 27% alpha1 error in 2^21 samples and hold alpha1
       within 0.3%, so a 0.5 dB convergence test never passes.
     - Two step sizes (2^-22, then 2^-26), correction from averaged coefficients, convergence
       judged within 1 dB of the value at 2^22 samples.
     - Model, not built yet: model.converge_samples from both ends at every corner.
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
     - stage_ramp (read at 94 ns), and model_match once the model exists.
   * - R10
     - minor
     - Precomputed entries rewritten one a cycle mixed old and new alpha1 for 28 cycles, and
       never finished for N < 32.
     - A shadow bank swapped in one cycle, N >= 32, and the model follows the same schedule.
     - Calibration logic, not built yet: cal_rtl.mismatches across an update boundary.
   * - R11
     - minor
     - The SNDR budget used the full-scale figure, quantisation at G = 4 and no LUT word width.
     - Budget corrected to about 61 dB. The LUT index is the 3 and 4 MSBs of a 9-bit
       magnitude.
     - Model, not built yet: model.sndr_db and a test of the LUT error on a known cubic.
   * - R12
     - serious
     - A calibration stuck at its start passes the convergence figure. At G = 3.5 from the
       alpha1 = 4/4.5 start, the 22% error on a 43 mV rms residue leaves SNDR near 32 dB at
       every checkpoint, each within 1 dB of the last, so converge_samples reports the first
       checkpoint. model.sndr_db, run from the other start, can still read 61 dB.
     - A start counts as converged only at a checkpoint from which SNDR stays within 1 dB of
       its 2^22 value and at or above 57 dB. A start that never gets there reports a failing
       count. model.sndr_db is the worse of the two starts.
     - Model, not built yet: listed in signoff/pending with the model rows.
