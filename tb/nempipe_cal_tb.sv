// Drives the model's shared record through nempipe_cal and compares every output word.
`timescale 1ns / 1ps

module nempipe_cal_tb;

  localparam int SHOWN_MISMATCHES = 10;
  localparam int RESET_CYCLES     = 4;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic signed [34:0] alpha1_start = '0;
  logic        [2:0]  n = '0, k2 = '0, k3 = '0, k4 = '0;
  logic        [3:0]  k5 = '0;
  logic               dith = 1'b0;
  logic signed [13:0] dout;
  logic signed [34:0] alpha1, alpha2, alpha3;
  logic               ready;

  nempipe_cal dut (.*);

  always #50 clk = ~clk;

  string       path;
  string       line;
  string       extra;
  int          handle;
  bit          found;
  int          expected_samples;
  int          samples;
  int          words;
  int          failed_checks;
  int          changes;
  int          shown;
  int          fields;
  longint      start;
  longint      code_n, code_dith, code_k2, code_k3, code_k4, code_k5;
  longint      want_dout, want_ready, want_alpha1, want_alpha2, want_alpha3;
  logic signed [34:0] last_alpha1, last_alpha2, last_alpha3;

  // FAILED CHECKS
  task automatic fail(input string why);
    failed_checks++;
    $display("failed check: %s", why);
  endtask

  // next line that is neither a comment nor empty
  task automatic next_data_line(output bit found, output string text);
    found = 1'b0;
    text = "";
    while (!found && !$feof(handle)) begin
      if ($fgets(text, handle) == 0)
        break;
      found = text.len() > 0 && text[0] != "#" && text != "\n";
    end
  endtask

  task automatic compare(input string name, input longint got, input longint want);
    if (got !== want) begin
      words++;
      if (shown < SHOWN_MISMATCHES) begin
        shown++;
        $display("mismatch at sample %0d: %s is %0d, the record has %0d", samples, name, got, want);
      end
    end
  endtask

  initial begin
    words = 0;
    failed_checks = 0;
    samples = 0;
    changes = 0;
    shown = 0;

    // RECORD
    if (!$value$plusargs("record=%s", path)) begin
      fail("no +record= given");
      path = "";
    end
    if (!$value$plusargs("samples=%d", expected_samples)) begin
      fail("no +samples= given");
      expected_samples = 0;
    end
    // A ternary around $fopen breaks Verilator 5.046's C++ output.
    handle = 0;
    if (path != "") begin
      handle = $fopen(path, "r");
      if (handle == 0)
        fail({"cannot open ", path});
    end

    if (handle != 0) begin
      next_data_line(found, line);
      if (!found)
        fail("the record has no alpha1_start line");
      else if ($sscanf(line, "%d", start) != 1)
        fail({"alpha1_start does not parse: ", line});
      else
        alpha1_start = start[34:0];
    end

    // RESET
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    last_alpha1 = alpha1;
    last_alpha2 = alpha2;
    last_alpha3 = alpha3;

    // SAMPLES
    while (handle != 0 && samples < expected_samples) begin
      next_data_line(found, line);
      if (!found) begin
        fail($sformatf("the record ended after %0d of %0d samples", samples, expected_samples));
        break;
      end
      // A field beyond the eleventh is looked for in a second scan, because Verilator counts a
      // trailing %s that finds nothing as a failed scan.
      fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d", code_n, code_dith, code_k2,
                       code_k3, code_k4, code_k5, want_dout, want_ready, want_alpha1,
                       want_alpha2, want_alpha3);
      extra = "";
      if (fields == 11)
        fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %s", code_n, code_dith, code_k2,
                         code_k3, code_k4, code_k5, want_dout, want_ready, want_alpha1,
                         want_alpha2, want_alpha3, extra) == 12 ? 12 : 11;
      if (fields != 11) begin
        fail($sformatf("line of sample %0d does not parse: %s", samples, line));
        break;
      end

      n = code_n[2:0];
      dith = code_dith[0];
      k2 = code_k2[2:0];
      k3 = code_k3[2:0];
      k4 = code_k4[2:0];
      k5 = code_k5[3:0];
      @(posedge clk);
      #1;
      compare("dout", longint'(dout), want_dout);
      compare("ready", longint'(ready), want_ready);
      compare("alpha1", longint'(alpha1), want_alpha1);
      compare("alpha2", longint'(alpha2), want_alpha2);
      compare("alpha3", longint'(alpha3), want_alpha3);
      if (alpha1 !== last_alpha1 || alpha2 !== last_alpha2 || alpha3 !== last_alpha3)
        changes++;
      last_alpha1 = alpha1;
      last_alpha2 = alpha2;
      last_alpha3 = alpha3;
      samples++;
      @(negedge clk);
    end

    if (handle != 0 && samples == expected_samples) begin
      next_data_line(found, line);
      if (found)
        fail($sformatf("the record holds more than %0d samples", expected_samples));
    end
    if (expected_samples <= 0)
      fail("no samples to compare");
    if (handle != 0)
      $fclose(handle);

    $display("cal_rtl summary: %0d mismatching words, %0d failed checks, %0d samples, %0d coefficient changes",
             words, failed_checks, samples, changes);
    $finish;
  end

endmodule
