// Tone testbench of lna_model for the model bench

`timescale 1ps/1ps

module model_tb #(
  parameter real InGain           = -14.0,
  parameter real InMatchHz        = 3.9e9,
  parameter real InMatchQ         = 1.45,
  parameter real InCenterHz       = 11.1e9,
  parameter real InQ              = 4.2,
  parameter real NoiseDensity     = 0.0,
  parameter int  NoiseSeed        = 1,
  parameter real AGain            = -8.3,
  parameter real ACenterHz        = 22.3e9,
  parameter real AQ               = 6.5,
  parameter real Ls2Gain          = 2.46,
  parameter real Ls2CenterHz      = 7.78e9,
  parameter real Ls2Q             = 4.8,
  parameter real BGain            = -7.3,
  parameter real BCenterHz        = 20.5e9,
  parameter real BQ               = 5.3,
  parameter real BClip            = 0.81,
  parameter real FollowerGain     = 0.49,
  parameter real FollowerCenterHz = 15.9e9,
  parameter real FollowerQ        = 4.5,
  parameter real FollowerClip     = 0.73,
  parameter real IrepCode0        = 70e-6,
  parameter real IrepCode31       = 130e-6,
  parameter real IddCode0         = 20e-3,
  parameter real IddCode31        = 36e-3
);

  real rf_in = 0.0, rf_out, irep, idd;
  logic clk = 1'b0, rst_n = 1'b1, cmp;
  logic [4:0] code = 5'd16;

  lna_model #(
    .InGain(InGain), .InMatchHz(InMatchHz), .InMatchQ(InMatchQ), .InCenterHz(InCenterHz), .InQ(InQ),
    .NoiseDensity(NoiseDensity), .NoiseSeed(NoiseSeed),
    .AGain(AGain), .ACenterHz(ACenterHz), .AQ(AQ),
    .Ls2Gain(Ls2Gain), .Ls2CenterHz(Ls2CenterHz), .Ls2Q(Ls2Q),
    .BGain(BGain), .BCenterHz(BCenterHz), .BQ(BQ), .BClip(BClip),
    .FollowerGain(FollowerGain), .FollowerCenterHz(FollowerCenterHz), .FollowerQ(FollowerQ),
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
