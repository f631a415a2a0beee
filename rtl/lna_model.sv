`timescale 1ns/1ps

// Trim path of the LNA model: DAC, replica and comparator against the
// reference. The defaults are the tt figures of the bias report with the
// search at code 13 (IREP 100.15 uA, LSB 1.957 uA, IDD 28.165 mA, IDD at
// code 31 79.6 % above code 0, comparator reference 100.92 uA).
module lna_model_trim #(
  parameter real IrepCode0  = 74.71e-6,  // replica current at code 0 (A)
  parameter real IrepCode31 = 135.38e-6, // replica current at code 31 (A)
  parameter real IddCode0   = 21.12e-3,  // macro supply current at code 0 (A)
  parameter real IddCode31  = 37.93e-3,  // macro supply current at code 31 (A)
  parameter real HalfUnit   = 0.92e-6,   // half-LSB current added on the reference side (A)
  parameter real CmpOffset  = 0.0        // comparator offset as a current (A)
) (
  input  logic       clk,    // latch decides on the rising edge
  input  logic       rst_n,
  input  logic [4:0] code,
  input  real        iref,
  output real        irep,
  output real        idd,
  output logic       cmp     // high while IREP is above the reference
);

  // linear DAC
  assign irep = IrepCode0 + (IrepCode31 - IrepCode0) * $itor(code) / 31.0;
  assign idd  = IddCode0 + (IddCode31 - IddCode0) * $itor(code) / 31.0;

  // clocked latch
  // Reset clears cmp so that the model starts from a known level. The
  // macro's SR latch powers up either way, and the search reads cmp only
  // after a decision of its own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      cmp <= 1'b0;
    else
      cmp <= irep + CmpOffset > iref + HalfUnit;
  end

endmodule
