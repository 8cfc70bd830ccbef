// Counts output bits of nempipe_cal that stay X or Z after a reset entered with unknown inputs.
`timescale 1ns / 1ps

module nempipe_cal_reset_tb;

  localparam int UNKNOWN_CYCLES = 8;      // reset held with every data input X
  localparam int KNOWN_CYCLES   = 4;      // reset held with known inputs
  localparam int CHECKED_CYCLES = 64;
  localparam logic [15:0] SEED   = 16'hACE1;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic signed [34:0] alpha1_start = 'x;
  logic        [2:0]  n = 'x, k2 = 'x, k3 = 'x, k4 = 'x;
  logic        [3:0]  k5 = 'x;
  logic               dith = 1'bx;
  logic signed [13:0] dout;
  logic signed [34:0] alpha1, alpha2, alpha3;
  logic               ready;

  nempipe_cal dut (.*);

  always #50 clk = ~clk;

  int           unknown_bits;
  logic [15:0]  pattern;
  logic [119:0] outputs;

  // 16-bit Galois LFSR for the known inputs
  task automatic drive_known();
    pattern = {1'b0, pattern[15:1]} ^ (pattern[0] ? 16'hB400 : 16'h0000);
    n    = pattern[2:0];
    k2   = pattern[5:3];
    k3   = pattern[8:6];
    k4   = pattern[11:9];
    k5   = pattern[15:12];
    dith = pattern[0] ^ pattern[7];
  endtask

  initial begin
    unknown_bits = 0;
    pattern = SEED;

    // RESET
    repeat (UNKNOWN_CYCLES) @(posedge clk);
    @(negedge clk);
    alpha1_start = 35'sd4908534053;     // 4/3.5 in Q.32
    drive_known();
    repeat (KNOWN_CYCLES) begin
      @(negedge clk);
      drive_known();
    end
    rst_n = 1'b1;

    // CHECKED CYCLES
    repeat (CHECKED_CYCLES) begin
      @(posedge clk);
      #1;
      outputs = {dout, alpha1, alpha2, alpha3, ready};
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown_bits++;
      @(negedge clk);
      drive_known();
    end

    $display("cal_reset summary: %0d unknown output bits over %0d cycles after reset",
             unknown_bits, CHECKED_CYCLES);
    $finish;
  end

endmodule
