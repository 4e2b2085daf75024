// -----------------------------------------------------------------------------
// swing_seq_tb.sv   self-checking testbench of the swing sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module swing_seq_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       cmp_clk;
  logic       det_rst;

  int failures = 0;
  int unknowns = 0;
  int target = 0;
  int values[8] = '{0, 31, 13, 18, 1, 30, 16, 15};

  swing_seq dut (.*);

  always #5 clk = ~clk;

  // comparator model: swing above the threshold of the trial code
  always @(posedge cmp_clk) cmp <= #2 (code <= 5'(target));

  // unknown outputs once out of reset
  always @(negedge clk)
    if (rst_n && (^{code, done, cmp_clk, det_rst}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %0t: %b %b %b %b", $time, code, done, cmp_clk, det_rst);
    end

  task automatic check(input string what, input logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // One start pulse, then every cycle of the schedule is checked.
  task automatic measure(input int value);
    target = value;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int cycle = 1; cycle <= 26; cycle++) begin
      check($sformatf("det_rst in cycle %0d", cycle), det_rst == (cycle == 1 || cycle == 2));
      check($sformatf("cmp_clk in cycle %0d", cycle),
            cmp_clk == (cycle >= 10 && cycle <= 22 && (cycle - 10) % 3 == 0));
      check($sformatf("done in cycle %0d", cycle), done == (cycle >= 23));
      if (cycle <= 7)
        check($sformatf("no trial before cycle 8, cycle %0d", cycle), code == 5'b00000);
      else if (cycle <= 10)
        check($sformatf("MSB trial in cycle %0d", cycle), code == 5'b10000);
      if (cycle >= 23)
        check($sformatf("code %0d for target %0d", code, value), code == 5'(value));
      @(negedge clk);
    end
  endtask

  initial begin
    #12 rst_n = 1'b1;
    @(negedge clk);
    check("outputs in reset", {code, done, cmp_clk, det_rst} === 8'b0);

    // idle without test_en
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (25) begin
      check("idle without test_en", {code, done, cmp_clk, det_rst} === 8'b0);
      @(negedge clk);
    end

    // readings
    test_en = 1'b1;
    foreach (values[i])
      measure(values[i]);

    // restart in the middle of a reading
    target = 7;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (11) @(negedge clk);
    measure(24);

    // test_en falls during a reading
    target = 9;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (12) @(negedge clk);
    test_en = 1'b0;
    @(negedge clk);
    repeat (10) begin
      check("idle after test_en falls", {code, done, cmp_clk, det_rst} === 8'b0);
      @(negedge clk);
    end
    test_en = 1'b1;
    measure(9);

    // asynchronous reset between clock edges
    target = 22;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (11) @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check("asynchronous reset", {code, done, cmp_clk, det_rst} === 8'b0);
    #4 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("held after reset", {code, done, cmp_clk, det_rst} === 8'b0);
    measure(22);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    if (failures == 0 && unknowns == 0)
      $display("PASS swing_seq");
    else
      $display("FAIL swing_seq");
    $finish;
  end

endmodule
