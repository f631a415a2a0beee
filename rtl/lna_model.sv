// Real-number model of the whisper-ku LNA macro

`timescale 1ps/1ps

// Band-pass section, for a tank or the input network,
//   H(s) = Gain * (s*w0/Q) / (s^2 + s*w0/Q + w0^2),
// taken to a fixed step by the bilinear transform, prewarped at PrewarpHz.
// Gain is the transfer at resonance (negative for an inverting stage).
module lna_model_bandpass #(
  parameter real Gain      = -3.0,
  parameter real CenterHz  = 14e9,
  parameter real Q         = 3.0,
  parameter real PrewarpHz = 14e9,
  parameter real StepPs    = 1.0
) (
  input  logic sample,
  input  real  x,
  output real  y
);

  localparam real Pi = 3.141592653589793;
  localparam real Step = StepPs * 1e-12;
  localparam real W0 = 2.0 * Pi * CenterHz;
  localparam real Bandwidth = W0 / Q;
  localparam real K = 2.0 * Pi * PrewarpHz / $tan(Pi * PrewarpHz * Step);
  localparam real Norm = K * K + Bandwidth * K + W0 * W0;
  localparam real B0 = Gain * Bandwidth * K / Norm;
  localparam real A1 = 2.0 * (W0 * W0 - K * K) / Norm;
  localparam real A2 = (K * K - Bandwidth * K + W0 * W0) / Norm;

  real x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;

  // every section reads the values of the last sample, so each adds one step
  always @(sample) begin
    y1 <= B0 * (x - x2) - A1 * y1 - A2 * y2;
    y2 <= y1;
    x1 <= x;
    x2 <= x1;
  end

  assign y = y1;

endmodule

// Second-order low-pass section, for a series inductor into the capacitance
// it splits off (LS2 into stage B's input, LO into the mixer),
//   H(s) = Gain * w0^2 / (s^2 + s*w0/Q + w0^2),
// by the same bilinear transform. Gain is the transfer at low frequency.
module lna_model_lowpass #(
  parameter real Gain      = 1.0,
  parameter real CenterHz  = 16e9,
  parameter real Q         = 3.0,
  parameter real PrewarpHz = 14e9,
  parameter real StepPs    = 1.0
) (
  input  logic sample,
  input  real  x,
  output real  y
);

  localparam real Pi = 3.141592653589793;
  localparam real Step = StepPs * 1e-12;
  localparam real W0 = 2.0 * Pi * CenterHz;
  localparam real Bandwidth = W0 / Q;
  localparam real K = 2.0 * Pi * PrewarpHz / $tan(Pi * PrewarpHz * Step);
  localparam real Norm = K * K + Bandwidth * K + W0 * W0;
  localparam real B0 = Gain * W0 * W0 / Norm;
  localparam real A1 = 2.0 * (W0 * W0 - K * K) / Norm;
  localparam real A2 = (K * K - Bandwidth * K + W0 * W0) / Norm;

  real x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;

  always @(sample) begin
    y1 <= B0 * (x + 2.0 * x1 + x2) - A1 * y1 - A2 * y2;
    y2 <= y1;
    x1 <= x;
    x2 <= x1;
  end

  assign y = y1;

endmodule

// RF chain in the macro's order: the input network and LD1's tank, stage A's
// tank and LS2 into stage B, stage B's tank, then the follower through LO
// into the mixer. A tank and the series inductor behind it are fitted as one
// fourth-order law, so their two sections share its two resonances and the
// gain between them. The input stage adds its input-referred noise at the
// source EMF, white at NoiseDensity (V/sqrt(Hz)) up to half the sample rate.
// Stage B and the follower compress by a clipped cubic whose 1 dB point is
// at 0.6594 of its clip level. The defaults are the tt fit.
module lna_model_chain #(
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
  parameter real PrewarpHz        = 14e9,
  parameter real StepPs           = 1.0
) (
  input  logic sample,
  input  real  rf_in,
  output real  rf_out
);

  // y = x - x^3 / (3 clip^2) inside the clip level, flat at 2/3 clip beyond
  function automatic real compress(input real x, input real clip);
    if (x >= clip) return 2.0 / 3.0 * clip;
    if (x <= -clip) return -2.0 / 3.0 * clip;
    return x - x * x * x / (3.0 * clip * clip);
  endfunction

  // input-referred noise
  localparam real NoiseSigma = NoiseDensity * $sqrt(0.5 / (StepPs * 1e-12));
  integer seed = NoiseSeed;
  real noise = 0.0;
  real uniform1, uniform2;
  always @(sample) begin
    uniform1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    uniform2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    noise <= NoiseSigma * $sqrt(-2.0 * $ln(uniform1)) * $cos(6.283185307179586 * uniform2);
  end

  real noisy_in, gate1, out1, out2, in_b, out3_linear, out3, follower_linear;
  assign noisy_in = rf_in + noise;

  // input stage
  lna_model_bandpass #(
    .Gain(InGain), .CenterHz(InMatchHz), .Q(InMatchQ), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) input_network (.sample(sample), .x(noisy_in), .y(gate1));

  lna_model_bandpass #(
    .Gain(1.0), .CenterHz(InCenterHz), .Q(InQ), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) tank1 (.sample(sample), .x(gate1), .y(out1));

  // stage A and LS2
  lna_model_bandpass #(
    .Gain(AGain), .CenterHz(ACenterHz), .Q(AQ), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) stage_a (.sample(sample), .x(out1), .y(out2));

  lna_model_lowpass #(
    .Gain(Ls2Gain), .CenterHz(Ls2CenterHz), .Q(Ls2Q), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) series_ls2 (.sample(sample), .x(out2), .y(in_b));

  // stage B
  lna_model_bandpass #(
    .Gain(BGain), .CenterHz(BCenterHz), .Q(BQ), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) stage_b (.sample(sample), .x(in_b), .y(out3_linear));

  assign out3 = compress(out3_linear, BClip);

  // follower and LO into the mixer
  lna_model_lowpass #(
    .Gain(FollowerGain), .CenterHz(FollowerCenterHz), .Q(FollowerQ), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) follower (.sample(sample), .x(out3), .y(follower_linear));

  assign rf_out = compress(follower_linear, FollowerClip);

endmodule

// The macro: RF chain on its own sample clock, and the trim path.
module lna_model #(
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
  parameter real PrewarpHz        = 14e9,
  parameter real StepPs           = 1.0,
  parameter real IrepCode0        = 74.71e-6,
  parameter real IrepCode31       = 135.38e-6,
  parameter real IddCode0         = 21.12e-3,
  parameter real IddCode31        = 37.93e-3,
  parameter real HalfUnit         = 0.92e-6,
  parameter real CmpOffset        = 0.0
) (
  input  real        rf_in,   // source EMF behind 50 ohm (V)
  output real        rf_out,  // voltage on the 150 fF load (V)
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] code,
  input  real        iref,
  output real        irep,
  output real        idd,
  output logic       cmp
);

  logic sample = 1'b0;
  always #(StepPs) sample = ~sample;

  lna_model_chain #(
    .InGain(InGain), .InMatchHz(InMatchHz), .InMatchQ(InMatchQ), .InCenterHz(InCenterHz), .InQ(InQ),
    .NoiseDensity(NoiseDensity), .NoiseSeed(NoiseSeed),
    .AGain(AGain), .ACenterHz(ACenterHz), .AQ(AQ),
    .Ls2Gain(Ls2Gain), .Ls2CenterHz(Ls2CenterHz), .Ls2Q(Ls2Q),
    .BGain(BGain), .BCenterHz(BCenterHz), .BQ(BQ), .BClip(BClip),
    .FollowerGain(FollowerGain), .FollowerCenterHz(FollowerCenterHz), .FollowerQ(FollowerQ),
    .FollowerClip(FollowerClip), .PrewarpHz(PrewarpHz), .StepPs(StepPs)
  ) chain (.sample(sample), .rf_in(rf_in), .rf_out(rf_out));

  lna_model_trim #(
    .IrepCode0(IrepCode0), .IrepCode31(IrepCode31), .IddCode0(IddCode0), .IddCode31(IddCode31),
    .HalfUnit(HalfUnit), .CmpOffset(CmpOffset)
  ) trim (
    .clk(clk), .rst_n(rst_n), .code(code), .iref(iref), .irep(irep), .idd(idd), .cmp(cmp)
  );

endmodule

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
