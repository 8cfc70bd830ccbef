// Sign-LMS calibration of the first stage, with a LUT correction from a precomputed bank.
module nempipe_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [34:0] alpha1_start,
  input  logic        [2:0]  n,
  input  logic               dith,
  input  logic        [2:0]  k2, k3, k4,
  input  logic        [3:0]  k5,
  output logic signed [13:0] dout,
  output logic signed [34:0] alpha1, alpha2, alpha3,
  output logic               ready
);

  // FORMATS, AS IN model/formats.py
  localparam int ALPHA_BITS        = 35;
  localparam int ALPHA_FRAC        = 32;
  localparam int RESIDUE_FRAC      = 6;
  localparam int WEIGHT_FRAC       = 13;
  localparam int WEIGHT_BITS       = 19;
  localparam int SUM_BITS          = 28;
  localparam int MAGNITUDE_BITS    = 9;
  localparam int LUT2_INDEX_BITS   = 3;
  localparam int LUT3_INDEX_BITS   = 4;
  localparam int LUT_BITS          = 18;
  localparam int WEIGHT_INDEX_BITS = 4;
  localparam int OUT_FRAC          = 2;
  localparam int OUT_BITS          = 14;
  localparam int SUB_RANGE_SHIFT   = 9;     // 512 LSB12
  localparam int DITHER_LSB        = 64;
  localparam int GATE_LSB          = 64;
  localparam int STEP_FAST_SHIFT   = 3;
  localparam int STEP_SLOW_SHIFT   = 0;
  localparam int FAST_SAMPLES_LOG2 = 19;
  localparam int AVERAGE_SHIFT     = 6;
  localparam int WEIGHT_ENTRIES    = 16;
  localparam int LUT2_ENTRIES      = 1 << LUT2_INDEX_BITS;
  localparam int LUT3_ENTRIES      = 1 << LUT3_INDEX_BITS;
  localparam int PRECOMPUTE_CYCLES = 16;

  // DERIVED SCALES AND WIDTHS
  localparam int WEIGHT_SHIFT       = ALPHA_FRAC + 1 - WEIGHT_FRAC;
  localparam int SUM_SHIFT          = WEIGHT_FRAC - RESIDUE_FRAC;
  localparam int LUT2_SHIFT         = ALPHA_FRAC - RESIDUE_FRAC;
  localparam int LUT3_SHIFT         = ALPHA_FRAC;
  localparam int OUT_SHIFT          = RESIDUE_FRAC - OUT_FRAC;
  localparam int VALUE_BITS         = SUM_BITS - SUM_SHIFT;                // residue in Q.6
  localparam int LEVEL_BITS         = VALUE_BITS + 1;                      // output word in Q.6
  localparam int WIDE_OUT_BITS      = LEVEL_BITS - OUT_SHIFT;
  localparam int RAW_MAGNITUDE_BITS = VALUE_BITS - RESIDUE_FRAC;
  localparam int STEP_BITS          = VALUE_BITS + STEP_FAST_SHIFT + 1;    // abs of any step fits
  localparam int WINDOW_BITS        = AVERAGE_SHIFT;
  localparam int WINDOW_SUM_BITS    = ALPHA_BITS + AVERAGE_SHIFT;
  localparam int SAMPLE_BITS        = FAST_SAMPLES_LOG2 + 1;
  localparam int WEIGHT_ACC_BITS    = WEIGHT_SHIFT + WEIGHT_BITS;
  localparam int LUT2_ACC_BITS      = LUT2_SHIFT + LUT_BITS;
  localparam int LUT3_ACC_BITS      = LUT3_SHIFT + LUT_BITS;

  localparam int DITHER_Q      = DITHER_LSB << RESIDUE_FRAC;
  localparam int GATE_Q        = GATE_LSB << RESIDUE_FRAC;
  localparam int MID_LEVEL_Q   = ((1 << SUB_RANGE_SHIFT) + (1 << (SUB_RANGE_SHIFT + 1))
                                  + (1 << (SUB_RANGE_SHIFT - 1))) << RESIDUE_FRAC;   // 3.5 sub-ranges
  localparam int OUT_ROUND     = 1 << (OUT_SHIFT - 1);
  localparam int OUT_MAX       = (1 << (OUT_BITS - 1)) - 1;
  localparam int OUT_MIN       = -(1 << (OUT_BITS - 1));
  localparam int MAGNITUDE_MAX = (1 << MAGNITUDE_BITS) - 1;

  // The precompute is timed by the averaging window: load at count 0, entries at counts 1 to 16
  // and the swap at 17. ready and the coefficient outputs follow at 18, with the first word from
  // the new bank, so the window must hold at least 19 counts.
  localparam logic [WINDOW_BITS-1:0] LOAD_COUNT  = '0;
  localparam logic [WINDOW_BITS-1:0] SWAP_COUNT  = WINDOW_BITS'(PRECOMPUTE_CYCLES + 1);
  localparam logic [WINDOW_BITS-1:0] SHOWN_COUNT = WINDOW_BITS'(PRECOMPUTE_CYCLES + 2);
  localparam logic [WINDOW_BITS-1:0] LAST_COUNT  = '1;

  // STATE
  logic signed [ALPHA_BITS-1:0]      estimate1, estimate2, estimate3;
  logic signed [WINDOW_SUM_BITS-1:0] window_sum1, window_sum2, window_sum3;
  logic signed [ALPHA_BITS-1:0]      average1, average2, average3;
  logic        [WINDOW_BITS-1:0]     window;
  logic        [SAMPLE_BITS-1:0]     samples;       // stops at 2^19, its top bit selects the slow gear

  logic signed [WEIGHT_BITS-1:0] active_weight [WEIGHT_ENTRIES];
  logic signed [LUT_BITS-1:0]    active_lut2   [LUT2_ENTRIES];
  logic signed [LUT_BITS-1:0]    active_lut3   [LUT3_ENTRIES];
  logic signed [WEIGHT_BITS-1:0] shadow_weight [WEIGHT_ENTRIES];
  logic signed [LUT_BITS-1:0]    shadow_lut2   [LUT2_ENTRIES];
  logic signed [LUT_BITS-1:0]    shadow_lut3   [LUT3_ENTRIES];

  // Forward differences keep only the bits up to an entry's top bit. Every update is an add or a
  // left shift, so the bits above never reach an entry.
  logic signed [WEIGHT_ACC_BITS-1:0] weight_acc;
  logic signed [LUT2_ACC_BITS-1:0]   lut2_acc, lut2_step;
  logic signed [LUT3_ACC_BITS-1:0]   lut3_acc, lut3_step, lut3_rise;

  // CORRECTION WITH THE ACTIVE BANK
  logic signed [WEIGHT_BITS-1:0]        weight2, weight3, weight4, weight5;
  logic signed [SUM_BITS-1:0]           weight_sum;
  logic signed [VALUE_BITS-1:0]         value, corrected, error;
  logic        [VALUE_BITS-1:0]         value_abs;
  logic        [RAW_MAGNITUDE_BITS-1:0] raw_magnitude;
  logic        [MAGNITUDE_BITS-1:0]     magnitude;
  logic signed [LUT_BITS-1:0]           even, odd_entry;
  logic signed [LUT_BITS:0]             odd;          // one bit wider, so that the most negative entry negates
  logic signed [LEVEL_BITS-1:0]         level, total;
  logic signed [WIDE_OUT_BITS-1:0]      wide_out;
  logic signed [OUT_BITS-1:0]           out_word;

  always_comb begin
    // k2 to k4 read entries 4 to 11, which hold alpha1 (k - 3.5)
    weight2 = active_weight[WEIGHT_INDEX_BITS'(k2) + WEIGHT_INDEX_BITS'(4)];
    weight3 = active_weight[WEIGHT_INDEX_BITS'(k3) + WEIGHT_INDEX_BITS'(4)];
    weight4 = active_weight[WEIGHT_INDEX_BITS'(k4) + WEIGHT_INDEX_BITS'(4)];
    weight5 = active_weight[k5];

    // D_RES weights 128, 32, 8 and 1
    weight_sum = (SUM_BITS'(weight2) <<< 7) + (SUM_BITS'(weight3) <<< 5)
               + (SUM_BITS'(weight4) <<< 3) + SUM_BITS'(weight5);
    value = VALUE_BITS'(weight_sum >>> SUM_SHIFT);

    // LUT index from the magnitude, saturating at 511
    value_abs = value[VALUE_BITS-1] ? VALUE_BITS'(-value) : VALUE_BITS'(value);
    raw_magnitude = RAW_MAGNITUDE_BITS'(value_abs >> RESIDUE_FRAC);
    if (raw_magnitude > RAW_MAGNITUDE_BITS'(MAGNITUDE_MAX))
      magnitude = MAGNITUDE_BITS'(MAGNITUDE_MAX);
    else
      magnitude = MAGNITUDE_BITS'(raw_magnitude);
    even = active_lut2[magnitude[MAGNITUDE_BITS-1 -: LUT2_INDEX_BITS]];
    odd_entry = active_lut3[magnitude[MAGNITUDE_BITS-1 -: LUT3_INDEX_BITS]];
    odd = value[VALUE_BITS-1] ? -(LUT_BITS+1)'(odd_entry) : (LUT_BITS+1)'(odd_entry);

    corrected = value + VALUE_BITS'(even) + VALUE_BITS'(odd);
    error = dith ? corrected + VALUE_BITS'(DITHER_Q) : corrected - VALUE_BITS'(DITHER_Q);

    // output word, rounded and saturated
    level = (LEVEL_BITS'(n) << (SUB_RANGE_SHIFT + RESIDUE_FRAC)) - LEVEL_BITS'(MID_LEVEL_Q);
    total = level + LEVEL_BITS'(error) + LEVEL_BITS'(OUT_ROUND);
    wide_out = WIDE_OUT_BITS'(total >>> OUT_SHIFT);
    if (wide_out > WIDE_OUT_BITS'(OUT_MAX))
      out_word = OUT_BITS'(OUT_MAX);
    else if (wide_out < WIDE_OUT_BITS'(OUT_MIN))
      out_word = OUT_BITS'(OUT_MIN);
    else
      out_word = OUT_BITS'(wide_out);
  end

  // SIGN LMS
  // The dither enters the residue with a minus sign, so dith = 1 moves an estimate up.
  function automatic logic signed [ALPHA_BITS-1:0] moved(
      input logic signed [ALPHA_BITS-1:0] estimate,
      input logic signed [STEP_BITS-1:0]  step,
      input logic                         up);
    logic signed [ALPHA_BITS:0] sum;
    sum = up ? (ALPHA_BITS+1)'(estimate) + (ALPHA_BITS+1)'(step)
             : (ALPHA_BITS+1)'(estimate) - (ALPHA_BITS+1)'(step);
    if (sum[ALPHA_BITS] != sum[ALPHA_BITS-1])
      return sum[ALPHA_BITS] ? {1'b1, {(ALPHA_BITS-1){1'b0}}} : {1'b0, {(ALPHA_BITS-1){1'b1}}};
    return ALPHA_BITS'(sum);
  endfunction

  logic                        slow, gate;
  logic signed [STEP_BITS-1:0] step;
  logic signed [STEP_BITS-1:0] step_abs;

  always_comb begin
    slow = samples[FAST_SAMPLES_LOG2];
    step = slow ? STEP_BITS'(error) <<< STEP_SLOW_SHIFT : STEP_BITS'(error) <<< STEP_FAST_SHIFT;
    step_abs = step[STEP_BITS-1] ? -step : step;
    gate = slow && (error > VALUE_BITS'(GATE_Q) || error < -VALUE_BITS'(GATE_Q));
  end

  // REGISTERS
  logic [WEIGHT_INDEX_BITS-1:0] entry;

  assign entry = WEIGHT_INDEX_BITS'(window - 1'b1);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      estimate1   <= alpha1_start;
      estimate2   <= '0;
      estimate3   <= '0;
      average1    <= alpha1_start;
      average2    <= '0;
      average3    <= '0;
      window_sum1 <= '0;
      window_sum2 <= '0;
      window_sum3 <= '0;
      window      <= '0;
      samples     <= '0;
      weight_acc  <= '0;
      lut2_acc    <= '0;
      lut2_step   <= '0;
      lut3_acc    <= '0;
      lut3_step   <= '0;
      lut3_rise   <= '0;
      for (int i = 0; i < WEIGHT_ENTRIES; i++) begin
        active_weight[i] <= '0;
        shadow_weight[i] <= '0;
      end
      for (int i = 0; i < LUT2_ENTRIES; i++) begin
        active_lut2[i] <= '0;
        shadow_lut2[i] <= '0;
      end
      for (int i = 0; i < LUT3_ENTRIES; i++) begin
        active_lut3[i] <= '0;
        shadow_lut3[i] <= '0;
      end
      dout   <= '0;
      ready  <= 1'b0;
      alpha1 <= '0;
      alpha2 <= '0;
      alpha3 <= '0;
    end else begin
      // outputs
      dout <= out_word;
      if (window == SHOWN_COUNT) begin
        ready  <= 1'b1;
        alpha1 <= average1;
        alpha2 <= average2;
        alpha3 <= average3;
      end

      // precompute into the shadow bank
      if (window == LOAD_COUNT) begin
        weight_acc <= WEIGHT_ACC_BITS'(average1) - (WEIGHT_ACC_BITS'(average1) <<< 4);
        lut2_acc   <= LUT2_ACC_BITS'(average2) <<< 1;
        lut2_step  <= LUT2_ACC_BITS'(average2) <<< 4;
        lut3_acc   <= LUT3_ACC_BITS'(average3);
        lut3_step  <= (LUT3_ACC_BITS'(average3) <<< 4) + (LUT3_ACC_BITS'(average3) <<< 3)
                    + (LUT3_ACC_BITS'(average3) <<< 1);
        lut3_rise  <= (LUT3_ACC_BITS'(average3) <<< 6) + (LUT3_ACC_BITS'(average3) <<< 3);
      end else if (window <= WINDOW_BITS'(PRECOMPUTE_CYCLES)) begin
        shadow_weight[entry] <= weight_acc[WEIGHT_ACC_BITS-1 -: WEIGHT_BITS];
        weight_acc <= weight_acc + (WEIGHT_ACC_BITS'(average1) <<< 1);
        if (entry < WEIGHT_INDEX_BITS'(LUT2_ENTRIES)) begin
          shadow_lut2[entry[LUT2_INDEX_BITS-1:0]] <= lut2_acc[LUT2_ACC_BITS-1 -: LUT_BITS];
          lut2_acc  <= lut2_acc + lut2_step;
          lut2_step <= lut2_step + (LUT2_ACC_BITS'(average2) <<< 4);
        end
        shadow_lut3[entry] <= lut3_acc[LUT3_ACC_BITS-1 -: LUT_BITS];
        lut3_acc  <= lut3_acc + lut3_step;
        lut3_step <= lut3_step + lut3_rise;
        lut3_rise <= lut3_rise + (LUT3_ACC_BITS'(average3) <<< 5) + (LUT3_ACC_BITS'(average3) <<< 4);
      end else if (window == SWAP_COUNT) begin
        for (int i = 0; i < WEIGHT_ENTRIES; i++)
          active_weight[i] <= shadow_weight[i];
        for (int i = 0; i < LUT2_ENTRIES; i++)
          active_lut2[i] <= shadow_lut2[i];
        for (int i = 0; i < LUT3_ENTRIES; i++)
          active_lut3[i] <= shadow_lut3[i];
      end

      // average of the estimates before this sample's update
      if (window == LAST_COUNT) begin
        average1 <= ALPHA_BITS'((window_sum1 + WINDOW_SUM_BITS'(estimate1)) >>> AVERAGE_SHIFT);
        average2 <= ALPHA_BITS'((window_sum2 + WINDOW_SUM_BITS'(estimate2)) >>> AVERAGE_SHIFT);
        average3 <= ALPHA_BITS'((window_sum3 + WINDOW_SUM_BITS'(estimate3)) >>> AVERAGE_SHIFT);
        window_sum1 <= '0;
        window_sum2 <= '0;
        window_sum3 <= '0;
      end else begin
        window_sum1 <= window_sum1 + WINDOW_SUM_BITS'(estimate1);
        window_sum2 <= window_sum2 + WINDOW_SUM_BITS'(estimate2);
        window_sum3 <= window_sum3 + WINDOW_SUM_BITS'(estimate3);
      end
      window <= window + 1'b1;

      // estimates, alpha2 and alpha3 only in the slow gear and above the gate
      estimate1 <= moved(estimate1, step, dith);
      if (gate) begin
        estimate2 <= moved(estimate2, step_abs, dith);
        estimate3 <= moved(estimate3, step, dith);
      end
      if (!slow)
        samples <= samples + 1'b1;
    end
  end

endmodule
