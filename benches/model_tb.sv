// Tone testbench of lna_model for the model bench

`timescale 1ps/1ps

module model_tb #(
  parameter real InGain         = -3.0,
  parameter real InCenterHz     = 13e9,
  parameter real InQ            = 2.0,
  parameter real NoiseDensity   = 0.0,
  parameter int  NoiseSeed      = 1,
  parameter real AGain          = -3.0,
  parameter real ACenterHz      = 11e9,
  parameter real AQ             = 3.0,
  parameter real BGain          = -3.0,
  parameter real BCenterHz      = 17e9,
  parameter real BQ             = 3.0,
  parameter real BClip          = 1.0,
  parameter real FollowerGain   = 0.8,
  parameter real FollowerPoleHz = 20e9,
  parameter real FollowerClip   = 1.0,
  parameter real IrepCode0      = 70e-6,
  parameter real IrepCode31     = 130e-6,
  parameter real IddCode0       = 20e-3,
  parameter real IddCode31      = 36e-3
);

  real rf_in = 0.0, rf_out, irep, idd;
  logic clk = 1'b0, rst_n = 1'b1, cmp;
  logic [4:0] code = 5'd16;

  lna_model #(
    .InGain(InGain), .InCenterHz(InCenterHz), .InQ(InQ),
    .NoiseDensity(NoiseDensity), .NoiseSeed(NoiseSeed),
    .AGain(AGain), .ACenterHz(ACenterHz), .AQ(AQ),
    .BGain(BGain), .BCenterHz(BCenterHz), .BQ(BQ), .BClip(BClip),
    .FollowerGain(FollowerGain), .FollowerPoleHz(FollowerPoleHz),
    .FollowerClip(FollowerClip),
    .IrepCode0(IrepCode0), .IrepCode31(IrepCode31), .IddCode0(IddCode0), .IddCode31(IddCode31)
  ) dut (
    .rf_in(rf_in), .rf_out(rf_out), .clk(clk), .rst_n(rst_n), .code(code),
    .iref(100e-6), .irep(irep), .idd(idd), .cmp(cmp)
  );

  // Each line of tones.txt is one tone: frequency (Hz), EMF amplitude (V),
  // settling time and window (ps). The output is written over each window.
  integer tones, samples, count, index, stop;
  real frequency, amplitude, settle, window, start;

  initial begin
    tones = $fopen("tones.txt", "r");
    samples = $fopen("model_out.txt", "w");
    if (tones == 0 || samples == 0) begin
      $display("model_tb: cannot open tones.txt or model_out.txt");
      $fatal(1);
    end
    index = 0;
    while (!$feof(tones)) begin
      count = $fscanf(tones, "%f %f %f %f\n", frequency, amplitude, settle, window);
      if (count != 4) begin
        $display("model_tb: tone %0d unreadable", index);
        $fatal(1);
      end
      start = $realtime;
      stop = 0;
      while ($realtime - start < settle + window) begin
        rf_in = amplitude * $sin(6.283185307179586 * frequency * ($realtime - start) * 1e-12);
        if ($realtime - start >= settle)
          $fdisplay(samples, "%0d %0.1f %.9e %.9e", index, $realtime - start - settle, rf_in, rf_out);
        #1;
      end
      rf_in = 0.0;
      index = index + 1;
    end
    $fclose(samples);
    $display("model_tb: %0d tones", index);
    $finish;
  end

endmodule
