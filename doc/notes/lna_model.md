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

A series inductor into the capacitance it splits off (LS2 into stage B's
input, LO into the mixer) is a second-order low-pass with the gain A at low
frequency:

    H(s) = A · w0² / (s² + s·w0/Q + w0²)

Both are taken to the sample step T by the bilinear transform prewarped at
14 GHz, s = K·(1 - z⁻¹)/(1 + z⁻¹) with K = wp14/tan(wp14·T/2). Every section
updates on the same sample event from the values of the previous sample, so
each adds one step (1 ps) of delay, which moves only the phase.

The input stage adds its input-referred noise at the source EMF as white
Gaussian samples (Box-Muller on a seeded `$random`) of standard deviation
en·sqrt(1/(2T)), where en is the stage's density from .noise.

Stage B and the follower compress by a clipped cubic on their output:

    y = x - x³/(3·Vc²)  for |x| < Vc,   y = ±(2/3)·Vc beyond

Its fundamental gain for a sine of amplitude a ≤ Vc is 1 - a²/(4·Vc²), so
the stage's own 1 dB point is at a = 2·Vc·sqrt(1 - 10^(-1/20)) = 0.659·Vc.

The order is as in the macro: the input network and LD1's tank (lna_in with
T1), stage A's tank (LD2) and LS2's section, stage B's tank (LD3), and the
follower with LO. The input network is a second band-pass of low Q (about 1
to 1.7) ahead of LD1's tank.

## Where each parameter comes from

The model bench (benches/model.py, `[[bench]] model` in signoff/lna.toml)
fits every parameter at the corner it runs, from block simulations made
there. It works in this order:

1. lna_top as in the sp bench: the operating-point search of
   benches/trim_search.inc on the DC fixture of benches/held.inc gives the
   code, then an AC sweep from 8 to 20 GHz with a 50 ohm source and 150 fF
   on RFOUT gives the transistors' gain 2·Vout/Vs. IDD at codes 0 and 31
   comes from the same deck.
2. Each block is cut out of the subcircuit lna_top in spice/lna_top.spice by
   its instance names, so it keeps the route estimates, taps, decoupling,
   tank-route capacitors and tank parameters of the chain. The bias block
   and comparator stay in, biased at the code, with a 0 V ammeter on IREP.
   The bench stops on an element on a chain node that it does not know, or
   on an RF element that sits on other chain nodes than it expects.
3. The blocks and the analyses that feed the fit:

| block | drive | load | analyses | parameters |
|---|---|---|---|---|
| input stage (lna_in, LS, T1, LD1 and its damper) | 50 ohm source with a 100 pF DC block | the rest of the chain into 150 fF | AC 8 to 20 GHz, .noise at 14 GHz (source at 290 K) | InGain, InMatchHz, InMatchQ, InCenterHz, InQ, NoiseDensity |
| stage A | AC current into the LD1 tank | LS2, stage B, the follower, LO and 150 fF | AC 8 to 20 GHz | AGain, ACenterHz, AQ, Ls2Gain, Ls2CenterHz, Ls2Q |
| stage B | current into the LD2 tank ahead of LS2 | the follower, LO and 150 fF | AC 8 to 20 GHz, transients at 15 GHz at 8 levels | BGain, BCenterHz, BQ, FollowerGain, FollowerCenterHz, FollowerQ, BClip |
| follower | current into the LD3 tank | LO and 150 fF | AC 8 to 20 GHz, transients at 15 GHz at 8 levels | FollowerClip |
| bias and comparator | none | none | operating points at codes 0 and 31 | IrepCode0, IrepCode31 |

The stage transfers are voltage ratios (output node over input node), so the
drive impedance does not enter them. The input stage's is from the source
EMF. The laws are fitted to them as described under "Fit across the band".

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
   first 1 mV tones at 10, 14 and 18 GHz for the model's gain, then a
   15 GHz tone from -50 to +5 dBm of available power in 1 dB steps. P1dB is
   the input power at which the gain has fallen 1 dB from the first point,
   interpolated between steps. A third run with the noise on and no tone reads the
   output density around 14 GHz back as an input-referred density, as a
   check that the noise path carries the fitted value.

The bench prints the model's and the transistors' gains at 10, 14 and
18 GHz and their differences (gain_err_10ghz_db, gain_err_db at 14 GHz and
gain_err_18ghz_db), p1db_in_dbm, every fitted parameter, and each law's
largest error between 10 and 18 GHz and its delay. It names the netlist that
the transistor figures came from.

## Results

These figures are from the macro before LS2, LO and the tank dampers were
added, with the model fitted at 14 GHz alone. The rebuilt macro's figures are
under "Fit across the band".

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

## Fit across the band

Each law is fitted to its block's complex response at 49 points from 8 to
20 GHz. A law is a gain times a product of unity-gain sections and a pure
delay. The delay takes up the blocks' excess phase (7 to 15 ps), which no
section of this order can follow. The model leaves the delay out, because
only its gain is compared. The fit minimizes the magnitude error in nepers together with the
phase error left after the delay, where ten degrees weigh as much as half a
dB. Least squares starts from a grid of centres and Qs with both signs and
keeps the best result, so the fit needs no starting values and gives the same
answer on every run. A fit that ends on the edge of its range (centre from
1/8 to 8 times the sweep's geometric mean, Q from 0.2 to 30, delay from -5 to
100 ps) stops the bench.

| block response | law | sections in the model |
|---|---|---|
| out1 over the source EMF | gain × band-pass × band-pass | input network (the lower Q), LD1's tank |
| in_b over out1 | gain × band-pass × low-pass | stage A's tank, LS2 |
| RFOUT over in_b | gain × band-pass × low-pass | stage B's tank, the follower with LO |

A tank and the series inductor behind it form one fourth-order network. Its
two resonances are coupled modes of both, and G·bp(w1)·lp(w2) equals
G·(w2·Q2)/(w1·Q1)·bp(w2)·lp(w1), so one fit cannot tell which resonance
belongs to which section. The bench gives the tank's band-pass the resonance
whose band-pass follows the tank node's own response (out2 or out3 over the
same input) closer in dB across the sweep, with the gain that makes that node
exact at 15 GHz, where stage B's compression is fitted. The low-pass takes the
rest of the gain, which comes out positive. Because out2 rises towards the top
of the sweep, stage A's band-pass takes the upper resonance (22.3 GHz at tt)
and LS2's section the lower (7.8 GHz). Stage B's band-pass also takes the
upper one (20.5 GHz) and the follower's low-pass the lower (15.9 GHz, Q 4.5).

Stage B and the follower are fitted as one law because the follower's input
loads LD3's tank differently near LO's resonance, where LO into 150 fF pulls
the follower's source down and its gate is no longer bootstrapped. Stage B's
own response then has a dent at 15 to 16 GHz that one band-pass misses by up
to 1.9 dB, while the law with the follower fits within 0.3 dB.

Every block is loaded by the rest of the chain into 150 fF, so the cascade of
the block responses equals the macro's response within 0.04 dB from 8 to
20 GHz at every corner. What is left is the laws' own error.

Model against the extracted transistors (lna_in, lna_gain and lna_sf
extracted, lna_bias and lna_cmp as schematics), from
`signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`
at commit edccee2. Gains are 2·Vout/Vs in dB.

| corner | code | transistors 10 / 14 / 18 GHz | model 10 / 14 / 18 GHz | error 10 / 14 / 18 GHz | p1db_in_dbm | Vc of stage B, follower | en |
|---|---|---|---|---|---|---|---|
| tt | 13 | 20.74 / 20.32 / 18.65 | 20.94 / 20.35 / 18.66 | +0.19 / +0.03 / +0.01 | -18.1 | 0.811 V, 0.733 V | 1.16 nV/√Hz |
| ss_hot | 15 | 17.30 / 16.10 / 14.54 | 17.24 / 16.06 / 14.65 | -0.06 / -0.04 / +0.10 | -14.7 | 0.535 V, 0.715 V | 1.39 nV/√Hz |
| ss_cold | 18 | 21.26 / 20.06 / 18.37 | 21.20 / 20.03 / 18.43 | -0.06 / -0.03 / +0.06 | -18.5 | 0.543 V, 0.726 V | 1.03 nV/√Hz |
| ff_cold | 9 | 22.65 / 22.66 / 20.93 | 22.85 / 22.77 / 20.89 | +0.21 / +0.12 / -0.03 | -20.4 | 0.973 V, 0.743 V | 0.96 nV/√Hz |

The errors are held within ±1 dB by model_gain at 14 GHz (the
specification's row) and by model_gain_10ghz and model_gain_18ghz (rows of
our own). Each law's largest error between 10 and 18 GHz, and its delay:

| corner | input stage | stage A with LS2 | stage B with the follower and LO |
|---|---|---|---|
| tt | +0.41 dB, 14.9 ps | -0.18 dB, 7.2 ps | +0.27 dB, 12.2 ps |
| ss_hot | -0.30 dB, 14.7 ps | +0.11 dB, 7.6 ps | +0.29 dB, 12.9 ps |
| ss_cold | -0.43 dB, 15.0 ps | +0.11 dB, 7.1 ps | +0.27 dB, 12.1 ps |
| ff_cold | +0.60 dB, 15.2 ps | -0.23 dB, 7.1 ps | +0.26 dB, 11.8 ps |

The input stage's law is the weakest, and its largest errors fall between
the check frequencies. No section can be left out. One band-pass for the
input stage put the model up to 2.2 dB off the macro, and stage B's band-pass
fitted alone 1.9 dB. Without LS2's section stage A's law was 2.3 dB off its
block, and without LO's section stage B's law 3.1 dB.

The follower still sets P1dB. At the model's 1 dB point the follower loses
0.67 to 0.89 dB and stage B 0.10 to 0.33 dB (most at ss_hot).

## Planted fault

tests/faults/ld2_tank_value.patch gives LD2 the value of LD3 (0.207 nH for
1.184 nH), so stage A's tank sits far above the band. With the rebuilt
chain, `signoff sim signoff/lna.toml sp model --corner tt,ss_hot --at
ld2=0.207n` gave a least gain of 4.63 dB at tt and 0.70 dB at ss_hot (row
gain missed, limit 13 dB), at commit da9836d. The `--at` reaches the decks
only, because the model bench reads lna_top itself, so the model was run on
a patched copy of the same commit (`signoff sim signoff/lna.toml model
--corner tt`). There the bench stops: stage A's band-pass times low-pass law
fits the faulted block only at the edge of its range, and the bench refuses
such a fit, so model_gain and the two band rows have no value. Before the
rebuild the same slip moved the model's gain at 14 GHz from 20.34 to
18.86 dB. The `[[fault]]` entry names the row gain.

## Failures met

| failure | cause | fix |
|---|---|---|
| Every fitted gain near 1e22 and every centre near 1e-21 GHz | The least-squares columns w², 1 and 1/w² in rad/s differ by 44 decades | The fits work in frequency over the sweep's geometric mean |
| The follower's second-order low-pass fit found no low-pass shape | Its response falls like one pole from -2.6 dB at 8 GHz to -4.9 dB at 20 GHz, so the w⁴ term came out negative | The follower is a gain with one pole, within 0.02 dB from 8 to 20 GHz |
| The input stage's .noise run stopped on "indexing a scalar" | A one-point noise sweep leaves inoise_spectrum a scalar | The deck reads it without an index |
| IREP at code 31 read 108.4 uA at tt, against 135.1 uA from the bias report | With the clock held the comparator's node is free, so a replica current above IREF lifts it until the replica's output leaves saturation | The bias deck holds the node at IREF's diode level through 1 ohm, so the ammeter reads the replica alone (135.1 uA, scratch rerun of the tt bias deck) |
| The bench stopped at ff_cold with "the drive levels compress the stage by less than 0.2 dB" | Stage B expands there, by 0.2 dB at 0.3 V and 0.55 dB at 0.93 V of output, and never compresses over the drive levels, so no Vc could be fitted | The clip floor above. The model leaves out the expansion |
| The bench stopped at every corner with "the response has no band-pass shape" once LS2, LO and the dampers were in lna_top | The block cut did not know xls2, xlo and the dampers and kept them in every block. Stage A's ratio out2 over out1 then dips to -6.7 dB near 10.5 GHz, where LS2 is in series resonance with stage B's input, and rises to 15.8 dB at 20 GHz (tt) | The cut lists the new elements and stops on any element on a chain node that it does not know. Stage A is fitted from out1 to in_b with LS2's section |
| The input stage's block was up to 2.2 dB off the macro's response at out1 (16 GHz, tt) | Stage A and its tank were its only load, so stage A's input missed LS2 and stage B behind it. Without the follower the block was still 0.44 dB off (10 GHz, ff_cold) | Every block is loaded by the rest of the chain into 150 fF |
| One band-pass for the input stage was about 2 dB off its block between 10 and 18 GHz | The input network shapes the response as much as LD1's tank | A second band-pass for the input network |
| Stage B's band-pass was 1.5 to 1.9 dB off its block | The follower loads LD3's tank differently near LO's resonance | Stage B and the follower are fitted as one law |
| A complex fit without a delay left the input stage's law up to 2.6 dB off between 10 and 18 GHz (tt) | The blocks carry 7 to 15 ps of excess delay, so the fit traded magnitude for phase | Each law has a fitted delay, and the phase is weighted at half a dB per ten degrees |

The model bench takes about 3 minutes a corner on one thread (186 to 202 s in
the run at edccee2, two corners at a time), most of it in the 16 transients
of about 10 s each. The block AC runs and the fits take about 10 s, and
Icarus about 3 s.
