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

  localparam logic [4:0] LastStep = 5'd23;

  logic [4:0] step;
  logic [4:0] step_next;
  logic [2:0] bit_index;
  logic       strobe_now;
  logic       strobe_next;

  // schedule
  always_comb begin
    if (start)
      step_next = 5'd1;
    else if (step != 5'd0 && step != LastStep)
      step_next = step + 5'd1;
    else
      step_next = step;
  end

  // Strobes every third cycle from cycle 10, so each trial code has two
  // cycles to settle in the ladder and the hold nodes before its strobe.
  function automatic logic is_strobe(input logic [4:0] cycle);
    return cycle == 5'd10 || cycle == 5'd13 || cycle == 5'd16 || cycle == 5'd19 || cycle == 5'd22;
  endfunction

  always_comb begin
    case (step)
      5'd10:   bit_index = 3'd4;
      5'd13:   bit_index = 3'd3;
      5'd16:   bit_index = 3'd2;
      5'd19:   bit_index = 3'd1;
      default: bit_index = 3'd0;
    endcase
  end

  assign strobe_now  = is_strobe(step);
  assign strobe_next = is_strobe(step_next);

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
      cmp_clk <= strobe_next;

      // The MSB trial is applied at the end of cycle 7, two cycles before its
      // strobe like every other trial, so that each strobe follows a code
      // change by the same time and sees the same tap-tree kick.
      if (start)
        code <= 5'b00000;
      else if (step == 5'd7)
        code <= 5'b10000;
      else if (strobe_now) begin
        code[bit_index] <= cmp;
        if (bit_index != 3'd0)
          code[bit_index - 3'd1] <= 1'b1;
      end
    end
  end

endmodule
