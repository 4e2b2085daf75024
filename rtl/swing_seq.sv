// -----------------------------------------------------------------------------
// swing_seq.sv   successive-approximation sequencer of the swing detector
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module swing_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       start,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output logic       cmp_clk,
  output logic       det_rst
);

  localparam logic [4:0] FirstStrobe = 5'd10;
  localparam logic [4:0] LastStep    = 5'd19;

  logic [4:0] step;
  logic [4:0] step_next;
  logic [2:0] bit_index;
  logic       strobe_now;

  // schedule
  always_comb begin
    if (start)
      step_next = 5'd1;
    else if (step != 5'd0 && step != LastStep)
      step_next = step + 5'd1;
    else
      step_next = step;
  end

  assign strobe_now = step >= FirstStrobe && step < LastStep && !step[0];
  assign bit_index  = 3'(4 - ((step - FirstStrobe) >> 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step    <= '0;
      code    <= '0;
      done    <= 1'b0;
      cmp_clk <= 1'b0;
      det_rst <= 1'b0;
    end else if (!test_en) begin
      step    <= '0;
      code    <= '0;
      done    <= 1'b0;
      cmp_clk <= 1'b0;
      det_rst <= 1'b0;
    end else begin
      step    <= step_next;
      done    <= step_next == LastStep;
      det_rst <= step_next == 5'd1 || step_next == 5'd2;
      cmp_clk <= step_next >= FirstStrobe && step_next < LastStep && !step_next[0];

      // The MSB trial is applied from cycle 1, so the ladder has settled
      // before its strobe in cycle 10.
      if (start)
        code <= 5'b10000;
      else if (strobe_now) begin
        code[bit_index] <= cmp;
        if (bit_index != 3'd0)
          code[bit_index - 3'd1] <= 1'b1;
      end
    end
  end

endmodule
