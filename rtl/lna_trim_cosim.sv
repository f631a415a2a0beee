// One input and one output vector around lna_trim, for ngspice's d_cosim.
// vlnggen reorders separate ports, so every signal travels in these two.

`timescale 1ns/1ps

module lna_trim_cosim (
  input  logic [9:0] din,   // clk rst_n start load code_in[4:0] cmp
  output logic [5:0] dout   // code[4:0] done
);

  lna_trim trim (
    .clk     (din[9]),
    .rst_n   (din[8]),
    .start   (din[7]),
    .load    (din[6]),
    .code_in (din[5:1]),
    .cmp     (din[0]),
    .code    (dout[5:1]),
    .done    (dout[0])
  );

endmodule
