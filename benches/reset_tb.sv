`timescale 1ns/1ps

// Reset test of lna_trim and its d_cosim wrapper: unknown output bits

module reset_tb;

  localparam real ClockPeriod = 500.0;
  localparam real ClockHigh   = 100.0;
  localparam int  SamplesDue  = 55;

  logic       clock, rst_n, start, load, cmp;
  logic [4:0] code_in;
  logic [4:0] code;
  logic       done;
  logic [5:0] dout;

  lna_trim trim (
    .clk     (clock),
    .rst_n   (rst_n),
    .start   (start),
    .load    (load),
    .code_in (code_in),
    .cmp     (cmp),
    .code    (code),
    .done    (done)
  );

  lna_trim_cosim cosim (
    .din  ({clock, rst_n, start, load, code_in, cmp}),
    .dout (dout)
  );

  int unknown_outputs = 0;
  int samples         = 0;

  function automatic int unknown_bits(input logic [11:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (value[bit_index] === 1'bx || value[bit_index] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int count;
    count = unknown_bits({code, done, dout});
    samples++;
    if (count != 0) begin
      unknown_outputs += count;
      $display("UNKNOWN %s: code %b done %b, wrapper %b", when, code, done, dout);
    end
  endtask

  task automatic cycles_in_reset(input int count, input string when);
    repeat (count) begin
      clock = 1'b1;
      #(ClockHigh);
      sample({when, ", clock high"});
      clock = 1'b0;
      #(ClockPeriod - ClockHigh);
      sample({when, ", clock low"});
    end
  endtask

  task automatic cycles(input int count, input string when);
    repeat (count) begin
      clock = 1'b1;
      #(ClockHigh);
      clock = 1'b0;
      #(ClockPeriod - ClockHigh);
      sample(when);
    end
  endtask

  task automatic inputs_unknown();
    start   = 1'bx;
    load    = 1'bx;
    code_in = 5'bx;
    cmp     = 1'bx;
  endtask

  task automatic inputs_low();
    start   = 1'b0;
    load    = 1'b0;
    code_in = 5'b0;
    cmp     = 1'b0;
  endtask

  initial begin
    // Power-up with the clock stopped. Reset is driven low here, after time
    // zero, because a declaration at 0 gives the flops no falling edge.
    clock = 1'b0;
    inputs_low();
    #1;
    rst_n = 1'b0;
    #10;
    sample("power-up reset, clock stopped, inputs low");

    // inputs unknown and the clock running in reset
    inputs_unknown();
    #10;
    sample("power-up reset, clock stopped, inputs unknown");
    cycles_in_reset(4, "power-up reset, inputs unknown");
    clock = 1'bx;
    #100;
    sample("power-up reset, clock unknown");
    clock = 1'b0;
    #100;

    // released with the inputs low
    inputs_low();
    #100;
    rst_n = 1'b1;
    #100;
    sample("released, inputs low");
    cycles(8, "released, inputs low, clock running");

    // a search with a fixed comparator pattern, then reset with everything unknown
    start = 1'b1;
    for (int step = 0; step < 8; step++) begin
      cmp = step[0] ^ step[1];
      cycles(1, "search");
    end
    start = 1'b0;
    rst_n = 1'b0;
    #10;
    sample("reset after a search, inputs at their last level");
    inputs_unknown();
    clock = 1'bx;
    #100;
    sample("reset after a search, inputs and clock unknown");
    clock = 1'b0;
    cycles_in_reset(4, "reset after a search, inputs unknown");

    // load mode, then reset held through unknown inputs again
    inputs_low();
    load    = 1'b1;
    code_in = 5'd21;
    rst_n   = 1'b1;
    #100;
    cycles(4, "load mode");
    rst_n = 1'b0;
    #10;
    sample("reset after load");
    inputs_unknown();
    cycles_in_reset(4, "reset after load, inputs unknown");
    inputs_low();
    rst_n = 1'b1;
    #100;
    cycles(4, "released after load, inputs low");

    // every sample must have been taken
    if (samples != SamplesDue)
      $fatal(1, "reset test took %0d samples where %0d were due", samples, SamplesDue);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
