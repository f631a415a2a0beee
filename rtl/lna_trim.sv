// Trim search for the LNA bias DAC.
//
// A 5-bit successive approximation finds the DAC code at which the replica
// current meets the reference. The search starts from the reset code 16 once
// start is seen, keeps or clears one trial bit on each falling clock edge from
// the comparator's decision (cmp high: replica above reference, clear the bit)
// and raises done after the last bit. In load mode a stored code is applied
// instead and done rises at once.

`timescale 1ns/1ps

module lna_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] code_in,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done
);

  localparam logic [4:0] ResetCode = 5'b10000;

  logic       busy;
  logic [4:0] trial;

  // Updates on the falling edge so that the DAC settles and the comparator
  // integrates in the low phase before its latch decides on the rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= ResetCode;
      trial <= '0;
      busy  <= 1'b0;
      done  <= 1'b0;
    end else if (load && !busy) begin
      code  <= code_in;
      trial <= '0;
      done  <= 1'b1;
    end else if (busy) begin
      code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
      trial <= trial >> 1;
      if (trial == 5'b00001) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end else if (start && !done) begin
      code  <= ResetCode;
      trial <= ResetCode;
      busy  <= 1'b1;
    end
  end

endmodule
