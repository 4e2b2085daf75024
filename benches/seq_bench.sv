// -----------------------------------------------------------------------------
// seq_bench.sv   self-checking bench of swing_seq on the code law
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_bench;

  // ---------------------------------------------------------------------------
  // Code law and behavioural detector
  // ---------------------------------------------------------------------------

  localparam real SwingZero   = 0.35;         // Vppd of code 0
  localparam real CodeStep    = 0.95 / 31.0;  // Vppd a code
  localparam real EdgeInside  = 0.1e-3;       // Vppd inside a code edge
  localparam real Overrange   = 2.0;          // Vppd, far above code 31
  localparam real SettleTau   = 5.0;          // ns, hold node charging
  localparam real LadderDelay = 1.0;          // ns, code to threshold
  localparam real CmpDelay    = 0.8;          // ns, cmp_clk to cmp
  localparam int  LastCycle   = 23;
  localparam int  ShownFails  = 20;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b1;
  logic       test_en = 1'b0;
  logic       start   = 1'b0;
  logic       cmp     = 1'bx;
  logic [4:0] code;
  logic       done;
  logic       cmp_clk;
  logic       det_rst;

  int      failures = 0;
  int      unknowns = 0;
  bit      watching = 1'b0;
  real     swing    = 0.0;
  real     peak     = 0.0;
  realtime released = 0.0;
  logic [4:0] ladder_code;

  swing_seq dut (.*);

  always #5 clk = ~clk;

  // Icarus 13 can report a known concatenation as unknown under $isunknown,
  // so a reduction XOR is used instead.
  function automatic bit unknown(input logic [4:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic real threshold(input int n);
    return SwingZero + (n - 0.5) * CodeStep;
  endfunction

  // The expected code counts the thresholds below the swing, so it does not
  // follow the search it checks.
  function automatic int expected_code(input real value);
    int result = 0;
    for (int n = 1; n <= 31; n++)
      if (value > threshold(n))
        result++;
    return result;
  endfunction

  // The hold node is discharged by det_rst and while the detector is
  // unpowered, charges towards the peak swing after release and never droops,
  // so a reading without a discharge keeps an earlier, larger peak.
  wire discharged = det_rst !== 1'b0 || test_en !== 1'b1;

  always @(discharged)
    if (!discharged) begin
      released = $realtime;
      peak     = swing;
    end

  always @(swing)
    if (!discharged && swing > peak)
      peak = swing;

  function automatic real detector_level();
    if (discharged)
      return 0.0;
    return peak * (1.0 - $exp(-($realtime - released) / SettleTau));
  endfunction

  // The ladder follows the code after a delay, so a strobe on the edge that
  // changes the code still compares against the previous trial.
  always @(code)
    ladder_code <= #LadderDelay code;

  // Clocked comparator, unknown until its first strobe after power-up
  always @(posedge cmp_clk)
    if (unknown(ladder_code))
      cmp <= #CmpDelay 1'bx;
    else
      cmp <= #CmpDelay detector_level() > threshold(ladder_code);

  always @(negedge test_en)
    cmp <= 1'bx;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic fail(input string what);
    failures++;
    if (failures <= ShownFails)
      $display("FAIL %s at %0.1f ns", what, $realtime);
  endtask

  // Every output is sampled each nanosecond from the first reset on, offset
  // by half a nanosecond so that no sample meets a clock or stimulus edge.
  initial begin
    wait (watching);
    #0.5;
    forever begin
      if (unknown(code))    unknowns++;
      if (unknown(done))    unknowns++;
      if (unknown(cmp_clk)) unknowns++;
      if (unknown(det_rst)) unknowns++;
      #1;
    end
  end

  function automatic logic [4:0] trial_code(input int cycle, input int result);
    int decided;
    int value;
    if (cycle <= 7)
      return 5'd0;
    if (cycle >= LastCycle)
      return 5'(result);
    decided = (cycle - 8) / 3;
    value   = (result & ((31 << (5 - decided)) & 31)) | (1 << (4 - decided));
    return 5'(value);
  endfunction

  task automatic check_cycle(input int cycle, input int result, input string what);
    logic       strobe = cycle >= 10 && cycle <= 22 && (cycle - 10) % 3 == 0;
    logic [4:0] trial  = trial_code(cycle, result);
    if (det_rst !== (cycle == 1 || cycle == 2))
      fail($sformatf("%s: det_rst %b in cycle %0d", what, det_rst, cycle));
    if (cmp_clk !== strobe)
      fail($sformatf("%s: cmp_clk %b in cycle %0d", what, cmp_clk, cycle));
    if (done !== (cycle >= LastCycle))
      fail($sformatf("%s: done %b in cycle %0d", what, done, cycle));
    if (code !== trial)
      fail($sformatf("%s: code %b in cycle %0d, expected %b", what, code, cycle, trial));
  endtask

  task automatic check_idle(input string what);
    if ({code, done, cmp_clk, det_rst} !== 8'b0)
      fail($sformatf("%s: outputs %b %b %b %b", what, code, done, cmp_clk, det_rst));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus steps (each begins and ends half way through a clock cycle)
  // ---------------------------------------------------------------------------

  // The pulse is sampled at the next rising edge, so the search is in its
  // cycle 1 on return.
  task automatic pulse_start(input real value);
    swing = value;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Checks cycles 1 to last and returns in cycle last + 1.
  task automatic follow(input int last, input int result, input string what);
    for (int cycle = 1; cycle <= last; cycle++) begin
      check_cycle(cycle, result, what);
      @(negedge clk);
    end
  endtask

  task automatic reading(input real value, input string what);
    pulse_start(value);
    follow(LastCycle + 3, expected_code(value), what);
  endtask

  task automatic idle_cycles(input int count, input string what);
    repeat (count) begin
      check_idle(what);
      @(negedge clk);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  real low_edge;
  real high_edge;

  initial begin

    // reset at power-up
    #2 rst_n = 1'b0;
    watching = 1'b1;
    #0.1 check_idle("outputs at reset");
    @(negedge clk) start = 1'b1;
    test_en = 1'b1;
    repeat (2) @(negedge clk);
    check_idle("inputs ignored in reset");
    start   = 1'b0;
    test_en = 1'b0;
    #2 rst_n = 1'b1;
    @(negedge clk);
    idle_cycles(2, "after reset");

    // idle without test_en
    pulse_start(1.0);
    idle_cycles(25, "start without test_en");
    test_en = 1'b1;
    idle_cycles(3, "test_en without start");

    // Every code, from the top down so the swing falls across each edge. The
    // open outer edges of codes 0 and 31 are placed half a step beyond their
    // nominal swing like every inner edge, and the no-swing and over-range
    // readings cover the rest of those two intervals.
    for (int n = 31; n >= 0; n--) begin
      low_edge  = threshold(n) + EdgeInside;
      high_edge = threshold(n + 1) - EdgeInside;
      if (expected_code(low_edge) != n || expected_code(high_edge) != n)
        fail($sformatf("code law puts the edges of code %0d elsewhere", n));
      reading(low_edge,                 $sformatf("code %0d, low edge", n));
      reading(SwingZero + n * CodeStep, $sformatf("code %0d, middle", n));
      reading(high_edge,                $sformatf("code %0d, high edge", n));
    end
    reading(Overrange, "over range");
    reading(0.0, "no swing");
    reading(Overrange, "over range after none");

    // result held after done
    reading(SwingZero + 21 * CodeStep, "held result");
    for (int cycle = LastCycle + 4; cycle <= LastCycle + 30; cycle++) begin
      check_cycle(cycle, 21, "held result");
      @(negedge clk);
    end

    // restart in every cycle
    for (int cycle = 1; cycle <= LastCycle; cycle++) begin
      pulse_start(SwingZero + ((7 * cycle + 3) % 32) * CodeStep);
      follow(cycle - 1, (7 * cycle + 3) % 32, "search before restart");
      reading(SwingZero + ((11 * cycle + 20) % 32) * CodeStep,
              $sformatf("restart in cycle %0d", cycle));
    end

    // test_en dropped in every cycle
    for (int cycle = 1; cycle <= LastCycle; cycle++) begin
      pulse_start(SwingZero + ((5 * cycle + 9) % 32) * CodeStep);
      follow(cycle - 1, (5 * cycle + 9) % 32, "search before test_en drop");
      test_en = 1'b0;
      @(negedge clk);
      idle_cycles(2, $sformatf("test_en dropped in cycle %0d", cycle));
      pulse_start(1.0);
      idle_cycles(2, $sformatf("start without test_en, cycle %0d", cycle));
      test_en = 1'b1;
      idle_cycles(3, $sformatf("test_en raised after cycle %0d", cycle));
      reading(SwingZero + ((13 * cycle + 6) % 32) * CodeStep,
              $sformatf("reading after test_en drop in cycle %0d", cycle));
    end

    // reset asserted in every cycle, off the clock edges
    for (int cycle = 1; cycle <= LastCycle; cycle++) begin
      pulse_start(SwingZero + ((3 * cycle + 17) % 32) * CodeStep);
      follow(cycle - 1, (3 * cycle + 17) % 32, "search before reset");
      #1.3 rst_n = 1'b0;
      #0.1 check_idle($sformatf("reset in cycle %0d", cycle));
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      check_idle($sformatf("held in reset from cycle %0d", cycle));
      #2.7 rst_n = 1'b1;
      @(negedge clk);
      idle_cycles(3, $sformatf("released after reset in cycle %0d", cycle));
      reading(SwingZero + ((9 * cycle + 4) % 32) * CodeStep,
              $sformatf("reading after reset in cycle %0d", cycle));
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
