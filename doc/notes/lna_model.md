# Real-number model

lna_model (rtl/lna_model.sv) is the macro as a chain of linear stages with
the two compression laws that set its large-signal behaviour. It runs on a
fixed step of 1 ps under `timescale 1ps/1ps`, with real ports. rf_in is the
source EMF behind 50 ohm and rf_out the voltage on the 150 fF mixer, so the
model's gain is 2·rf_out/rf_in as in the specification. The trim path
(lna_model_trim, IREP and IDD against code and the comparator) sits in the
same file and is instantiated by the top.

## Equations

Each gain stage is a band-pass biquad for its tank, with the gain at
resonance A (negative for an inverting stage), the centre f0 and Q:

    H(s) = A · (s·w0/Q) / (s² + s·w0/Q + w0²),  w0 = 2π·f0

The follower into 150 fF is a gain with one pole:

    H(s) = A / (1 + s/wp)

Both are taken to the sample step T by the bilinear transform prewarped at
14 GHz, s = K·(1 - z⁻¹)/(1 + z⁻¹) with K = wp14/tan(wp14·T/2). Every stage
updates on the same sample event from the values of the previous sample, so
each adds one step (1 ps) of delay, which moves only the phase.

The input stage adds its input-referred noise at the source EMF as white
Gaussian samples (Box-Muller on a seeded `$random`) of standard deviation
en·sqrt(1/(2T)), where en is the stage's density from .noise.

Stage B and the follower compress by a clipped cubic on their output:

    y = x - x³/(3·Vc²)  for |x| < Vc,   y = ±(2/3)·Vc beyond

Its fundamental gain for a sine of amplitude a ≤ Vc is 1 - a²/(4·Vc²), so
the stage's own 1 dB point is at a = 2·Vc·sqrt(1 - 10^(-1/20)) = 0.659·Vc.

The order is input stage (lna_in with T1 and LD1), stage A (LD2), stage B
(LD3) and the follower, as in the macro.

## Where each parameter comes from

The model bench (benches/model.py, `[[bench]] model` in signoff/lna.toml)
fits every parameter at the corner it runs, from block simulations made
there. It works in this order:

1. lna_top as in the sp bench: the operating-point search of
   benches/trim_search.inc on the DC fixture of benches/held.inc gives the
   code, then an AC point at 14 GHz with a 50 ohm source and 150 fF on RFOUT
   gives the transistors' gain 2·Vout/Vs. IDD at codes 0 and 31 comes from
   the same deck.
2. Each block is cut out of the subcircuit lna_top in spice/lna_top.spice by
   its instance names, so it keeps the route estimates, taps, decoupling,
   tank-route capacitors and tank parameters of the chain. The bias block
   and comparator stay in, biased at the code, with a 0 V ammeter on IREP.
3. The blocks and the analyses that feed the fit:

| block | drive | load | analyses | parameters |
|---|---|---|---|---|
| input stage (lna_in, LS, T1, LD1) | 50 ohm source with a 100 pF DC block | stage A on LD2 | AC 8 to 20 GHz, .noise at 14 GHz (source at 290 K) | InGain, InCenterHz, InQ, NoiseDensity |
| stage A | AC current into the LD1 tank | stage B on LD3 | AC 8 to 20 GHz | AGain, ACenterHz, AQ |
| stage B | current into the LD2 tank | follower into 150 fF | AC, transients at 15 GHz at 8 levels | BGain, BCenterHz, BQ, BClip |
| follower | current into the LD3 tank | 150 fF | AC, transients at 15 GHz at 8 levels | FollowerGain, FollowerPoleHz, FollowerClip |
| bias and comparator | none | none | operating points at codes 0 and 31 | IrepCode0, IrepCode31 |

The stage transfers are voltage ratios (output node over input node), so the
drive impedance does not enter them. The input stage's is from the source
EMF. The magnitudes are fitted by linear least squares on 1/|H|², which is
p0 + p1·w² + p2/w² for the band-pass and p0 + p1·w² for the pole. Each row
is weighted to its relative error. The sign of the gain comes from the
phase at resonance.

The transients drive stage B and the follower to linear output amplitudes
of 0.01 to 0.8 V. The fundamental gain over the smallest drive's is fitted
to the law's describing function for Vc, using points within 3 dB of
compression. A stage that loses less than 0.2 dB at every drive level gets
the lowest Vc that the levels allow instead, at which the law loses 0.2 dB at
the largest drive (the bench prints NAME_clip_is_floor = 1). That can only
make the model compress earlier than the stage. The smallest drive's gain agrees with the AC gain at 15 GHz
within 0.6 % at every corner run.

4. Icarus runs lna_model (benches/model_tb.sv) with the fitted parameters,
   written as `-P` options into the run folder (`model_tones/command.txt`),
   first a 1 mV tone at 14 GHz for the model's gain, then a 15 GHz tone from
   -50 to +5 dBm of available power in 1 dB steps. P1dB is the input power
   at which the gain has fallen 1 dB from the first point, interpolated
   between steps. A third run with the noise on and no tone reads the
   output density around 14 GHz back as an input-referred density, as a
   check that the noise path carries the fitted value.

The bench prints gain_err_db (the model's gain at 14 GHz less the
transistors'), p1db_in_dbm, both gains, every fitted parameter and the fit's
own error at 14 GHz for each stage, and it names the netlist that the
transistor figures came from.

## Results

Model figures against the extracted transistors (lna_in, lna_gain and lna_sf
extracted, lna_bias and lna_cmp as schematics), from
the model bench in CI's `signoff run signoff/lna.toml` at commit a87a218.
The clip floor below applies at ff_cold.

| corner | code | transistors, 14 GHz | model, 14 GHz | gain_err_db | p1db_in_dbm | Vc of stage B, follower | en of the input stage |
|---|---|---|---|---|---|---|---|
| tt | 13 | 20.52 dB | 20.34 dB | -0.18 | -21.4 | 1.45 V, 0.358 V | 1.06 nV/√Hz |
| ss_hot | 15 | 16.59 dB | 16.31 dB | -0.28 | -18.8 | 0.836 V, 0.336 V | 1.27 nV/√Hz |
| ss_cold | 18 | 19.97 dB | 19.91 dB | -0.07 | -22.1 | 0.899 V, 0.343 V | 0.94 nV/√Hz |
| ff_cold | 9 | 22.53 dB | 22.42 dB | -0.10 | -22.6 | 2.90 V (floor), 0.381 V | 0.89 nV/√Hz |

The limit on gain_err_db is ±1 dB and the stretch target for P1dB is -25 dBm
or more. The follower sets P1dB at every corner: its 150 fF load and its
sink current limit the slew, and it loses 0.65 dB at 0.2 V of output at tt,
where stage B is within 0.02 dB of its small-signal gain.

Most of the gain error comes from the input stage's fit, -0.54 to -0.61 dB at
14 GHz. Its response falls faster above its peak than one biquad can, because
the input match and the LD1 tank both shape it. The cascade of the block
ratios against the whole chain makes up part of it again. A fourth-order fit
(the band-pass times either a second band-pass or a pole pair, refined in dB)
was tried on the tt data and left -0.46 and -0.49 dB at 14 GHz, so the single
band-pass was kept.

## Planted fault

tests/faults/ld2_tank_value.patch gives LD2 the value of LD3 (0.226 nH). On a
patched copy at tt, `signoff sim signoff/lna.toml sp` gave a least gain of
3.50 dB (row gain missed, limit 13 dB) and the model bench moved with it:
stage A's fitted centre went from 11.55 to 16.33 GHz, the model's gain at
14 GHz from 20.34 to 18.86 dB and the transistors' from 20.52 to 19.22 dB
(gain_err_db -0.37). The `[[fault]]` entry names the row gain.

## Failures met

| failure | cause | fix |
|---|---|---|
| Every fitted gain near 1e22 and every centre near 1e-21 GHz | The least-squares columns w², 1 and 1/w² in rad/s differ by 44 decades | The fits work in frequency over the sweep's geometric mean |
| The follower's second-order low-pass fit found no low-pass shape | Its response falls like one pole from -2.6 dB at 8 GHz to -4.9 dB at 20 GHz, so the w⁴ term came out negative | The follower is a gain with one pole, within 0.02 dB from 8 to 20 GHz |
| The input stage's .noise run stopped on "indexing a scalar" | A one-point noise sweep leaves inoise_spectrum a scalar | The deck reads it without an index |
| IREP at code 31 read 108.4 uA at tt, against 135.1 uA from the bias report | With the clock held the comparator's node is free, so a replica current above IREF lifts it until the replica's output leaves saturation | The bias deck holds the node at IREF's diode level through 1 ohm, so the ammeter reads the replica alone (135.1 uA, scratch rerun of the tt bias deck) |
| The bench stopped at ff_cold with "the drive levels compress the stage by less than 0.2 dB" | Stage B expands there, by 0.2 dB at 0.3 V and 0.55 dB at 0.93 V of output, and never compresses over the drive levels, so no Vc could be fitted | The clip floor above. The model leaves out the expansion |

The model bench takes about 4 minutes a corner on one thread, most of it in
the 16 transients.
