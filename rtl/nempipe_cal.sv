// Sign-LMS calibration of the first stage, with a LUT correction from a bank precomputed in place.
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
  localparam int ALPHA1_BITS       = 34;
  localparam int ALPHA23_BITS      = 31;
  localparam int AVERAGE1_FRAC     = 16;
  localparam int AVERAGE23_FRAC    = 15;
  localparam int RESIDUE_FRAC      = 6;
  localparam int WEIGHT_FRAC       = 13;
  localparam int WEIGHT_BITS       = 18;
  localparam int LUT_BITS          = 14;
  localparam int SUM_BITS          = 26;
  localparam int VALUE_BITS        = 19;
  localparam int MAGNITUDE_BITS    = 9;
  localparam int LUT2_INDEX_BITS   = 3;
  localparam int LUT3_INDEX_BITS   = 4;
  localparam int OUT_FRAC          = 2;
  localparam int OUT_BITS          = 14;
  localparam int SUB_RANGE_SHIFT   = 9;     // 512 LSB12
  localparam int DITHER_LSB        = 64;
  localparam int GATE_LSB          = 64;
  localparam int ALPHA3_GATE_LSB   = 224;
  localparam int FEED_SHIFT        = 2;
  localparam int GEAR_BLOCK_SHIFT  = 17;
  localparam int GEAR_BLOCKS       = 16;
  localparam int STEP_MAX_SHIFT    = 5;
  localparam int AVERAGE_SHIFT     = 6;
  localparam int STORED_WEIGHTS    = 8;
  localparam int PRECOMPUTE_PERIOD = 1;

  // DERIVED SCALES AND WIDTHS
  localparam int AVERAGE1_DROP      = ALPHA_FRAC - AVERAGE1_FRAC;
  localparam int AVERAGE23_DROP     = ALPHA_FRAC - AVERAGE23_FRAC;
  localparam int AVERAGE1_BITS      = ALPHA1_BITS - AVERAGE1_DROP;
  localparam int AVERAGE23_BITS     = ALPHA23_BITS - AVERAGE23_DROP;
  localparam int WEIGHT_SHIFT       = AVERAGE1_FRAC + 1 - WEIGHT_FRAC;
  localparam int LUT2_SHIFT         = AVERAGE23_FRAC - 1 - RESIDUE_FRAC;
  localparam int LUT3_SHIFT         = AVERAGE23_FRAC;
  localparam int SUM_SHIFT          = WEIGHT_FRAC - RESIDUE_FRAC;
  localparam int OUT_SHIFT          = RESIDUE_FRAC - OUT_FRAC;
  localparam int LEVEL_BITS         = VALUE_BITS + 1;                      // output word in Q.6
  localparam int WIDE_OUT_BITS      = LEVEL_BITS - OUT_SHIFT;
  localparam int RAW_MAGNITUDE_BITS = VALUE_BITS - RESIDUE_FRAC;
  localparam int STEP_BITS          = VALUE_BITS + STEP_MAX_SHIFT + 1;     // any move of an estimate fits
  localparam int WINDOW_BITS        = AVERAGE_SHIFT;
  localparam int WINDOW             = 1 << AVERAGE_SHIFT;
  localparam int LAST_GEAR_WINDOWS  = GEAR_BLOCKS << (GEAR_BLOCK_SHIFT - AVERAGE_SHIFT);
  localparam int GEAR_COUNT_BITS    = $clog2(LAST_GEAR_WINDOWS + 1);
  localparam int BLOCK_BITS         = $clog2(GEAR_BLOCKS + 1);
  localparam int LUT2_ENTRIES       = 1 << LUT2_INDEX_BITS;
  localparam int LUT3_ENTRIES       = 1 << LUT3_INDEX_BITS;
  localparam int WEIGHT_LOAD_STEP   = 0;
  localparam int LUT2_LOAD_STEP     = WEIGHT_LOAD_STEP + STORED_WEIGHTS + 1;
  localparam int LUT3_LOAD_STEP     = LUT2_LOAD_STEP + LUT2_ENTRIES + 1;
  localparam int LAST_STEP          = LUT3_LOAD_STEP + LUT3_ENTRIES;
  localparam int LOW_BITS           = STEP_BITS - 1;    // estimate bits below the top part

  // A term lies within 2N - 1 steps of the terms that made the average in use, and one step
  // moves it by at most the largest D_LMS at the largest step, plus one for the cut. alpha1's
  // move adds a quarter of alpha3's step to its own, so twice the largest step bounds it.
  localparam int MOVE1              = (1 << (VALUE_BITS + STEP_MAX_SHIFT - AVERAGE1_DROP)) + 1;
  localparam int MOVE23             = (1 << (VALUE_BITS - 1 + STEP_MAX_SHIFT - AVERAGE23_DROP)) + 1;
  localparam int DEVIATION1_BITS    = $clog2(WINDOW * (2 * WINDOW - 1) * MOVE1 + 1) + 1;
  localparam int DEVIATION23_BITS   = $clog2(WINDOW * (2 * WINDOW - 1) * MOVE23 + 1) + 1;
  localparam int WEIGHT_ACC_BITS    = WEIGHT_SHIFT + WEIGHT_BITS;
  localparam int LUT2_ACC_BITS      = LUT2_SHIFT + LUT_BITS;
  localparam int LUT3_ACC_BITS      = LUT3_SHIFT + LUT_BITS;
  localparam int ACC_BITS           = WEIGHT_ACC_BITS > LUT2_ACC_BITS
                                      ? (WEIGHT_ACC_BITS > LUT3_ACC_BITS ? WEIGHT_ACC_BITS : LUT3_ACC_BITS)
                                      : (LUT2_ACC_BITS > LUT3_ACC_BITS ? LUT2_ACC_BITS : LUT3_ACC_BITS);

  localparam int DITHER_Q      = DITHER_LSB << RESIDUE_FRAC;
  localparam int GATE_Q        = GATE_LSB << RESIDUE_FRAC;
  localparam int ALPHA3_GATE_Q = ALPHA3_GATE_LSB << RESIDUE_FRAC;
  localparam int MID_LEVEL_Q   = ((1 << SUB_RANGE_SHIFT) + (1 << (SUB_RANGE_SHIFT + 1))
                                  + (1 << (SUB_RANGE_SHIFT - 1))) << RESIDUE_FRAC;   // 3.5 sub-ranges
  localparam int OUT_ROUND     = 1 << (OUT_SHIFT - 1);
  localparam int OUT_MAX       = (1 << (OUT_BITS - 1)) - 1;
  localparam int OUT_MIN       = -(1 << (OUT_BITS - 1));
  localparam int MAGNITUDE_MAX = (1 << MAGNITUDE_BITS) - 1;

  localparam logic signed [ALPHA1_BITS-1:0]  ALPHA1_MAX  = {1'b0, {(ALPHA1_BITS-1){1'b1}}};
  localparam logic signed [ALPHA1_BITS-1:0]  ALPHA1_MIN  = {1'b1, {(ALPHA1_BITS-1){1'b0}}};
  localparam logic signed [ALPHA23_BITS-1:0] ALPHA23_MAX = {1'b0, {(ALPHA23_BITS-1){1'b1}}};
  localparam logic signed [ALPHA23_BITS-1:0] ALPHA23_MIN = {1'b1, {(ALPHA23_BITS-1){1'b0}}};

  // The bank is rewritten while the correction reads it, so the whole schedule must end within
  // one window, before the averages change again.
  if ((LAST_STEP + 1) * PRECOMPUTE_PERIOD > WINDOW - 2) begin : schedule_check
    $error("the precompute does not finish within the averaging window");
  end

  if (AVERAGE_SHIFT > GEAR_BLOCK_SHIFT) begin : gear_check
    $error("a gear block does not hold whole averaging windows");
  end

  // STATE
  logic signed [ALPHA1_BITS-1:0]    estimate1;
  logic signed [ALPHA23_BITS-1:0]   estimate2, estimate3;
  logic        [LOW_BITS-1:0]       estimate1_low, estimate2_low, estimate3_low;
  logic        [ALPHA1_BITS-LOW_BITS-1:0]  estimate1_high;
  logic        [ALPHA23_BITS-LOW_BITS-1:0] estimate2_high, estimate3_high;
  logic signed [DEVIATION1_BITS-1:0]  deviation1;
  logic signed [DEVIATION23_BITS-1:0] deviation2, deviation3;
  logic signed [AVERAGE1_BITS-1:0]  average1;
  logic signed [AVERAGE23_BITS-1:0] average2, average3;
  logic        [WINDOW_BITS-1:0]    window;
  logic        [GEAR_COUNT_BITS-1:0] gear_count;  // windows of updates, stopping at the last gear
  logic                             filled;        // the bank has been written once
  logic                             changed1, changed2, changed3;   // averages that moved at the last window

  // Entries k = 8 to 15 of alpha1 (k - 7.5); k = 0 to 7 read the one's complement of their mirror.
  // The bank has no reset, because dout stays at zero and the estimators hold until it is filled.
  // Each entry is stored in the bits its own range needs and read sign-extended to the table's
  // width. The tables are wires, so that no synthesis tool infers a memory from them.
  wire [STORED_WEIGHTS-1:0][WEIGHT_BITS-1:0] weight;
  wire [LUT2_ENTRIES-1:0][LUT_BITS-1:0]      lut2;
  wire [LUT3_ENTRIES-1:0][LUT_BITS-1:0]      lut3;

  // signed bits of an entry c x average >> shift, from its most negative value
  function automatic int entry_bits(input longint coefficient, input int average_bits,
                                    input int shift);
    longint most_negative;
    most_negative = ((coefficient << (average_bits - 1)) + (64'sd1 << shift) - 1) >> shift;
    return $clog2(most_negative) + 1;
  endfunction

  // One set of forward differences serves the three tables in turn. It keeps only the bits up to
  // the widest table's top bit. Every update is an add or a left shift, so the bits above never
  // reach an entry.
  logic signed [ACC_BITS-1:0] acc, acc_step, acc_rise;

  // CORRECTION WITH THE BANK AS IT STANDS
  logic        [2:0]                    index2, index3, index4, index5;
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
    // k2 to k4 read k = 4 to 11, which hold alpha1 (k - 3.5)
    index2 = {1'b0, k2[1:0] ^ {2{~k2[2]}}};
    index3 = {1'b0, k3[1:0] ^ {2{~k3[2]}}};
    index4 = {1'b0, k4[1:0] ^ {2{~k4[2]}}};
    index5 = k5[2:0] ^ {3{~k5[3]}};
    weight2 = WEIGHT_BITS'(k2[2] ? weight[index2] : ~weight[index2]);
    weight3 = WEIGHT_BITS'(k3[2] ? weight[index3] : ~weight[index3]);
    weight4 = WEIGHT_BITS'(k4[2] ? weight[index4] : ~weight[index4]);
    weight5 = WEIGHT_BITS'(k5[3] ? weight[index5] : ~weight[index5]);

    // D_RES weights 128, 32, 8 and 1
    weight_sum = (SUM_BITS'(weight2) <<< 7) + (SUM_BITS'(weight3) <<< 5)
               + (SUM_BITS'(weight4) <<< 3) + SUM_BITS'(weight5);
    value = VALUE_BITS'(weight_sum >>> SUM_SHIFT);

    // LUT index from the magnitude, saturating at 511
    // A negative value's magnitude is its complement plus one, and the one reaches the integer
    // part only when the fraction is zero.
    value_abs = value[VALUE_BITS-1] ? ~value : value;
    raw_magnitude = RAW_MAGNITUDE_BITS'(value_abs >> RESIDUE_FRAC)
                  + RAW_MAGNITUDE_BITS'(value[VALUE_BITS-1] && value[RESIDUE_FRAC-1:0] == '0);
    if (raw_magnitude > RAW_MAGNITUDE_BITS'(MAGNITUDE_MAX))
      magnitude = MAGNITUDE_BITS'(MAGNITUDE_MAX);
    else
      magnitude = MAGNITUDE_BITS'(raw_magnitude);
    even = LUT_BITS'(lut2[magnitude[MAGNITUDE_BITS-1 -: LUT2_INDEX_BITS]]);
    odd_entry = LUT_BITS'(lut3[magnitude[MAGNITUDE_BITS-1 -: LUT3_INDEX_BITS]]);
    odd = value[VALUE_BITS-1] ? (LUT_BITS+1)'(~odd_entry) : (LUT_BITS+1)'(odd_entry);

    // the negation of odd completes as a carry into the sum
    corrected = value + VALUE_BITS'(even) + VALUE_BITS'(odd) + VALUE_BITS'(value[VALUE_BITS-1]);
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
  // The dither enters the residue with a minus sign, so dith = 1 moves an estimate up. A step
  // reaches the top part of an estimate only as a carry or borrow of one, so the top part takes
  // its own +1 or -1, which switch only when it changes. The top bit of the result says that the
  // top part moves.
  function automatic logic [ALPHA1_BITS:0] moved1(
      input logic signed [ALPHA1_BITS-1:0] estimate,
      input logic signed [STEP_BITS-1:0]   step,
      input logic                          up);
    logic [LOW_BITS:0]             low;
    logic [ALPHA1_BITS-LOW_BITS-1:0] top;
    logic                          carry, raise, lower;
    // one adder for both directions, a step down adding the complement and a carry
    low = {1'b0, estimate[LOW_BITS-1:0]} + {1'b0, step[LOW_BITS-1:0] ^ {LOW_BITS{!up}}}
        + (LOW_BITS+1)'(!up);
    carry = low[LOW_BITS] ^ !up;
    raise = up ? carry && !step[STEP_BITS-1] : !carry && step[STEP_BITS-1];
    lower = up ? !carry && step[STEP_BITS-1] : carry && !step[STEP_BITS-1];
    top = estimate[ALPHA1_BITS-1:LOW_BITS];
    if (raise && top == ALPHA1_MAX[ALPHA1_BITS-1:LOW_BITS])
      return {1'b1, ALPHA1_MAX};
    if (lower && top == ALPHA1_MIN[ALPHA1_BITS-1:LOW_BITS])
      return {1'b1, ALPHA1_MIN};
    return {raise || lower, raise ? top + 1'b1 : lower ? top - 1'b1 : top, low[LOW_BITS-1:0]};
  endfunction

  function automatic logic [ALPHA23_BITS:0] moved23(
      input logic signed [ALPHA23_BITS-1:0] estimate,
      input logic signed [STEP_BITS-1:0]    step,
      input logic                           up);
    logic [LOW_BITS:0]                low;
    logic [ALPHA23_BITS-LOW_BITS-1:0] top;
    logic                             carry, raise, lower;
    // one adder for both directions, a step down adding the complement and a carry
    low = {1'b0, estimate[LOW_BITS-1:0]} + {1'b0, step[LOW_BITS-1:0] ^ {LOW_BITS{!up}}}
        + (LOW_BITS+1)'(!up);
    carry = low[LOW_BITS] ^ !up;
    raise = up ? carry && !step[STEP_BITS-1] : !carry && step[STEP_BITS-1];
    lower = up ? !carry && step[STEP_BITS-1] : carry && !step[STEP_BITS-1];
    top = estimate[ALPHA23_BITS-1:LOW_BITS];
    if (raise && top == ALPHA23_MAX[ALPHA23_BITS-1:LOW_BITS])
      return {1'b1, ALPHA23_MAX};
    if (lower && top == ALPHA23_MIN[ALPHA23_BITS-1:LOW_BITS])
      return {1'b1, ALPHA23_MIN};
    return {raise || lower, raise ? top + 1'b1 : lower ? top - 1'b1 : top, low[LOW_BITS-1:0]};
  endfunction

  // a step word shifted, a negative shift dropping bits as the model's >> does
  function automatic logic signed [STEP_BITS-1:0] shifted(
      input logic signed [STEP_BITS-1:0] word,
      input int                          shift);
    return shift >= 0 ? word <<< shift : word >>> -shift;
  endfunction

  // GEARS
  // The cases give ALPHA1_SHIFTS, ALPHA2_SHIFTS and ALPHA3_SHIFTS of model/formats.py, one block
  // of updates a label. alpha2's step is shifted from D_LMS, alpha3's from alpha2's, and alpha1's
  // from either, so that each step picks one of four words or fewer. A shift down rounds as the
  // model's >> on D_LMS does, because no word it starts from has dropped bits.
  // While alpha3 waits, its step word serves alpha1 alone. At block 0 it is D_LMS << 6, one more
  // than the largest gear shift, which STEP_BITS still holds.
  logic [BLOCK_BITS-1:0]          block;
  logic                           last_gear, idle3;
  logic signed [STEP_BITS-1:0]    step1, step2, step3;

  always_comb begin
    block = BLOCK_BITS'(gear_count >> (GEAR_BLOCK_SHIFT - AVERAGE_SHIFT));
    last_gear = gear_count == GEAR_COUNT_BITS'(LAST_GEAR_WINDOWS);

    case (block)
      0, 1:                       step2 = shifted(STEP_BITS'(error), 4);
      2, 3, 4, 5:                 step2 = shifted(STEP_BITS'(error), 2);
      6, 7, 8, 9, 10, 11:         step2 = shifted(STEP_BITS'(error), 1);
      default:                    step2 = shifted(STEP_BITS'(error), 0);
    endcase

    idle3 = 1'b0;
    case (block)
      0:                          begin step3 = shifted(step2, 2); idle3 = 1'b1; end
      1:                          begin step3 = shifted(step2, 0); idle3 = 1'b1; end
      2, 3, 4, 5:                 step3 = shifted(step2, 3);
      6, 7, 8, 9:                 step3 = shifted(step2, 2);
      default:                    step3 = shifted(step2, 0);
    endcase

    case (block)
      4, 5, 8, 9, 10, 11, 12, 13: step1 = shifted(step2, 0);
      2, 3, 16:                   step1 = shifted(step3, -2);
      default:                    step1 = shifted(step3, -1);
    endcase
  end

  logic                           gate2, gate3, feed_round;
  logic signed [STEP_BITS-1:0]    feed, move1;
  logic signed [ALPHA1_BITS-1:0]  start;
  logic signed [ALPHA1_BITS-1:0]  next_estimate1;
  logic signed [ALPHA23_BITS-1:0] next_estimate2, next_estimate3;
  logic                           top1_moves, top2_moves, top3_moves;

  always_comb begin
    gate2 = error > VALUE_BITS'(GATE_Q) || error < -VALUE_BITS'(GATE_Q);
    gate3 = !idle3 && (error > VALUE_BITS'(ALPHA3_GATE_Q) || error < -VALUE_BITS'(ALPHA3_GATE_Q));

    // alpha3's move, with its direction, is shifted down by FEED_SHIFT and taken off alpha1. For
    // a step down the shift of the negated word is one below the negated shift of the step when
    // the dropped bits are not all zero, so alpha1 then gains one more.
    feed = '0;
    if (gate3)
      feed = step3 >>> FEED_SHIFT;
    feed_round = gate3 && !dith && step3[FEED_SHIFT-1:0] != '0;
    move1 = step1 + ~feed + STEP_BITS'(!feed_round);
    {top1_moves, next_estimate1} = moved1(estimate1, move1, dith);

    // alpha2 moves by the step's magnitude, so a negative step reverses the direction instead
    // of being negated. This needs alpha2's shifts to be zero or more.
    {top2_moves, next_estimate2} = moved23(estimate2, step2, dith ^ step2[STEP_BITS-1]);
    {top3_moves, next_estimate3} = moved23(estimate3, step3, dith);

    if (alpha1_start > ALPHA_BITS'(ALPHA1_MAX))
      start = ALPHA1_MAX;
    else if (alpha1_start < ALPHA_BITS'(ALPHA1_MIN))
      start = ALPHA1_MIN;
    else
      start = ALPHA1_BITS'(alpha1_start);
  end

  // WINDOW AVERAGES
  // Each estimate is cut to its average's LSB, and its offset from the average in use is summed
  // over the window, so the new average is the old one plus that sum over N. This is exactly the
  // model's window sum, and a deviation register is clocked only where its term differs from the
  // average. The first count of a window loads the deviation, so it needs no reset.
  logic signed [DEVIATION1_BITS-1:0]  offset1, next_deviation1, average_step1;
  logic signed [DEVIATION23_BITS-1:0] offset2, offset3, next_deviation2, next_deviation3;
  logic signed [DEVIATION23_BITS-1:0] average_step2, average_step3;
  logic                               first_count, last_count;

  always_comb begin
    first_count = window == '0;
    last_count = window == '1;
    offset1 = DEVIATION1_BITS'(estimate1 >>> AVERAGE1_DROP) - DEVIATION1_BITS'(average1);
    offset2 = DEVIATION23_BITS'(estimate2 >>> AVERAGE23_DROP) - DEVIATION23_BITS'(average2);
    offset3 = DEVIATION23_BITS'(estimate3 >>> AVERAGE23_DROP) - DEVIATION23_BITS'(average3);
    next_deviation1 = (first_count ? '0 : deviation1) + offset1;
    next_deviation2 = (first_count ? '0 : deviation2) + offset2;
    next_deviation3 = (first_count ? '0 : deviation3) + offset3;
    average_step1 = next_deviation1 >>> AVERAGE_SHIFT;
    average_step2 = next_deviation2 >>> AVERAGE_SHIFT;
    average_step3 = next_deviation3 >>> AVERAGE_SHIFT;
  end

  // PRECOMPUTE SCHEDULE
  // The weights are loaded at step 0 and written at steps 1 to 8, LUT2 is loaded at step 9 and
  // written at 10 to 17, LUT3 is loaded at 18 and written at 19 to 34. A table whose average did
  // not move is left alone, because it would be rewritten with the same entries.
  logic                        tick, weight_phase, lut2_phase, lut3_phase, load, run, bank_done;
  logic [WINDOW_BITS-1:0]      precompute_step;
  logic [STORED_WEIGHTS-1:0]   weight_enable;
  logic [LUT2_ENTRIES-1:0]     lut2_enable;
  logic [LUT3_ENTRIES-1:0]     lut3_enable;

  always_comb begin
    precompute_step = WINDOW_BITS'(int'(window) / PRECOMPUTE_PERIOD);
    tick = int'(window) % PRECOMPUTE_PERIOD == 0 && precompute_step <= WINDOW_BITS'(LAST_STEP);
    weight_phase = precompute_step < WINDOW_BITS'(LUT2_LOAD_STEP);
    lut2_phase = !weight_phase && precompute_step < WINDOW_BITS'(LUT3_LOAD_STEP);
    lut3_phase = !weight_phase && !lut2_phase;
    load = precompute_step == WINDOW_BITS'(WEIGHT_LOAD_STEP)
        || precompute_step == WINDOW_BITS'(LUT2_LOAD_STEP)
        || precompute_step == WINDOW_BITS'(LUT3_LOAD_STEP);
    run = tick && (weight_phase && changed1 || lut2_phase && changed2 || lut3_phase && changed3);
    bank_done = tick && precompute_step == WINDOW_BITS'(LAST_STEP);
    for (int j = 0; j < STORED_WEIGHTS; j++)
      weight_enable[j] = precompute_step == WINDOW_BITS'(WEIGHT_LOAD_STEP + 1 + j);
    for (int i = 0; i < LUT2_ENTRIES; i++)
      lut2_enable[i] = precompute_step == WINDOW_BITS'(LUT2_LOAD_STEP + 1 + i);
    for (int i = 0; i < LUT3_ENTRIES; i++)
      lut3_enable[i] = precompute_step == WINDOW_BITS'(LUT3_LOAD_STEP + 1 + i);
  end

  // CLOCK GATES
  // A gated register with a synchronous reset keeps its clock while rst_n is low. The top part of
  // an estimate is clocked only when a step carries into it.
  logic clk_estimate1, clk_estimate1_high, clk_estimate2, clk_estimate2_high;
  logic clk_estimate3, clk_estimate3_high;
  logic clk_gear_count, clk_average, clk_acc;
  logic clk_deviation1, clk_deviation2, clk_deviation3;
  logic update2, update3;

  assign update2 = filled && gate2;
  assign update3 = filled && gate3;

  OPENROAD_CLKGATE estimate1_gate (.CK(clk), .E(filled || !rst_n), .GCK(clk_estimate1));
  OPENROAD_CLKGATE estimate1_high_gate (
    .CK(clk),
    .E((filled && top1_moves) || !rst_n),
    .GCK(clk_estimate1_high));
  OPENROAD_CLKGATE estimate2_gate (.CK(clk), .E(update2 || !rst_n), .GCK(clk_estimate2));
  OPENROAD_CLKGATE estimate2_high_gate (
    .CK(clk),
    .E((update2 && top2_moves) || !rst_n),
    .GCK(clk_estimate2_high));
  OPENROAD_CLKGATE estimate3_gate (.CK(clk), .E(update3 || !rst_n), .GCK(clk_estimate3));
  OPENROAD_CLKGATE estimate3_high_gate (
    .CK(clk),
    .E((update3 && top3_moves) || !rst_n),
    .GCK(clk_estimate3_high));
  OPENROAD_CLKGATE gear_count_gate (
    .CK(clk),
    .E((filled && bank_done && !last_gear) || !rst_n),
    .GCK(clk_gear_count));
  OPENROAD_CLKGATE average_gate (.CK(clk), .E(last_count || !rst_n), .GCK(clk_average));
  OPENROAD_CLKGATE deviation1_gate (.CK(clk), .E(first_count || offset1 != '0), .GCK(clk_deviation1));
  OPENROAD_CLKGATE deviation2_gate (.CK(clk), .E(first_count || offset2 != '0), .GCK(clk_deviation2));
  OPENROAD_CLKGATE deviation3_gate (.CK(clk), .E(first_count || offset3 != '0), .GCK(clk_deviation3));
  OPENROAD_CLKGATE acc_gate (.CK(clk), .E(run), .GCK(clk_acc));

  // ALWAYS-CLOCKED REGISTERS
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      window <= '0;
      filled <= 1'b0;
      dout   <= '0;
      ready  <= 1'b0;
    end else begin
      window <= window + 1'b1;
      if (bank_done)
        filled <= 1'b1;
      dout  <= filled ? out_word : '0;
      ready <= filled;
    end
  end

  // ESTIMATES, alpha2 and alpha3 only above their gates
  assign estimate1 = {estimate1_high, estimate1_low};
  assign estimate2 = {estimate2_high, estimate2_low};
  assign estimate3 = {estimate3_high, estimate3_low};

  always_ff @(posedge clk_estimate1)
    estimate1_low <= rst_n ? next_estimate1[LOW_BITS-1:0] : start[LOW_BITS-1:0];

  always_ff @(posedge clk_estimate1_high)
    estimate1_high <= rst_n ? next_estimate1[ALPHA1_BITS-1:LOW_BITS] : start[ALPHA1_BITS-1:LOW_BITS];

  always_ff @(posedge clk_estimate2)
    estimate2_low <= rst_n ? next_estimate2[LOW_BITS-1:0] : '0;

  always_ff @(posedge clk_estimate3)
    estimate3_low <= rst_n ? next_estimate3[LOW_BITS-1:0] : '0;

  always_ff @(posedge clk_estimate2_high)
    estimate2_high <= rst_n ? next_estimate2[ALPHA23_BITS-1:LOW_BITS] : '0;

  always_ff @(posedge clk_estimate3_high)
    estimate3_high <= rst_n ? next_estimate3[ALPHA23_BITS-1:LOW_BITS] : '0;

  // GEAR COUNT
  // The estimators update on every cycle from the first filled bank on, so the updates are N
  // times the windows counted here plus the place in the window. A gear block holds whole
  // windows, and the count moves at the window count that completes the bank, the last one
  // before the first update.
  always_ff @(posedge clk_gear_count) begin
    if (!rst_n)
      gear_count <= '0;
    else
      gear_count <= gear_count + 1'b1;
  end

  // AVERAGES, of the estimates before each sample's update
  always_ff @(posedge clk_deviation1)
    deviation1 <= next_deviation1;

  always_ff @(posedge clk_deviation2)
    deviation2 <= next_deviation2;

  always_ff @(posedge clk_deviation3)
    deviation3 <= next_deviation3;

  always_ff @(posedge clk_average) begin
    if (!rst_n) begin
      average1 <= AVERAGE1_BITS'(start >>> AVERAGE1_DROP);
      average2 <= '0;
      average3 <= '0;
      changed1 <= 1'b1;
      changed2 <= 1'b1;
      changed3 <= 1'b1;
    end else begin
      average1 <= average1 + AVERAGE1_BITS'(average_step1);
      average2 <= average2 + AVERAGE23_BITS'(average_step2);
      average3 <= average3 + AVERAGE23_BITS'(average_step3);
      changed1 <= average_step1 != '0;
      changed2 <= average_step2 != '0;
      changed3 <= average_step3 != '0;
    end
  end

  assign alpha1 = ALPHA_BITS'(average1) <<< AVERAGE1_DROP;
  assign alpha2 = ALPHA_BITS'(average2) <<< AVERAGE23_DROP;
  assign alpha3 = ALPHA_BITS'(average3) <<< AVERAGE23_DROP;

  // FORWARD DIFFERENCES
  // A load goes through the adders that advance the differences. The weights start from
  // a1 (1, 2, 0, 0), LUT2 from a2 (1, 8, 8, 0) and LUT3 from a3 (1, 26, 72, 48), which is one
  // advance from a3 (-1, 2, 24, 48), the state at y = -16 LSB12.
  logic signed [ACC_BITS-1:0] average_x1, average3_x24, step_term, rise_term, jerk;

  always_comb begin
    if (weight_phase)
      average_x1 = ACC_BITS'(average1);
    else if (lut2_phase)
      average_x1 = ACC_BITS'(average2);
    else
      average_x1 = ACC_BITS'(average3);
    average3_x24 = (ACC_BITS'(average3) <<< 4) + (ACC_BITS'(average3) <<< 3);
    jerk = lut3_phase ? average3_x24 <<< 1 : '0;
    if (!load) begin
      step_term = acc_step;
      rise_term = acc_rise;
    end else if (lut2_phase) begin
      step_term = '0;
      rise_term = average_x1 <<< 3;
    end else begin
      step_term = average_x1 <<< 1;
      rise_term = lut3_phase ? average3_x24 : '0;
    end
  end

  always_ff @(posedge clk_acc) begin
    acc      <= load ? average_x1 : acc + acc_step;
    acc_step <= step_term + rise_term;
    acc_rise <= rise_term + jerk;
  end

  // BANK, one clock gate per entry behind one for the steps that write
  logic clk_bank;
  logic [STORED_WEIGHTS-1:0] clk_weight;
  logic [LUT2_ENTRIES-1:0]   clk_lut2;
  logic [LUT3_ENTRIES-1:0]   clk_lut3;

  OPENROAD_CLKGATE bank_gate (.CK(clk), .E(run && !load), .GCK(clk_bank));

  for (genvar j = 0; j < STORED_WEIGHTS; j++) begin : weight_entry
    localparam int BITS = entry_bits(2 * j + 1, AVERAGE1_BITS, WEIGHT_SHIFT);
    logic signed [BITS-1:0] stored;

    OPENROAD_CLKGATE gate (.CK(clk_bank), .E(weight_enable[j]), .GCK(clk_weight[j]));

    always_ff @(posedge clk_weight[j])
      stored <= acc[WEIGHT_SHIFT +: BITS];

    assign weight[j] = WEIGHT_BITS'(stored);
  end

  for (genvar i = 0; i < LUT2_ENTRIES; i++) begin : lut2_entry
    localparam int BITS = entry_bits((2 * i + 1) ** 2, AVERAGE23_BITS, LUT2_SHIFT);
    logic signed [BITS-1:0] stored;

    OPENROAD_CLKGATE gate (.CK(clk_bank), .E(lut2_enable[i]), .GCK(clk_lut2[i]));

    always_ff @(posedge clk_lut2[i])
      stored <= acc[LUT2_SHIFT +: BITS];

    assign lut2[i] = LUT_BITS'(stored);
  end

  for (genvar i = 0; i < LUT3_ENTRIES; i++) begin : lut3_entry
    localparam int BITS = entry_bits((2 * i + 1) ** 3, AVERAGE23_BITS, LUT3_SHIFT);
    logic signed [BITS-1:0] stored;

    OPENROAD_CLKGATE gate (.CK(clk_bank), .E(lut3_enable[i]), .GCK(clk_lut3[i]));

    always_ff @(posedge clk_lut3[i])
      stored <= acc[LUT3_SHIFT +: BITS];

    assign lut3[i] = LUT_BITS'(stored);
  end

endmodule
