# Gain stages and source follower

## Design

Stages A and B are the same cell, lna_gain. Each is a common-source device M3
under a common-gate cascode M4, with a coupling MIM from the previous tank into
M3's gate and a bias feed resistor from VB. The cascode gate goes to VDD through
R2 and is decoupled on the cell by C2. The load inductor sits in lna_top (LD2
for stage A, LD3 for stage B). Both stages run 6.3 mA in the same device, so one
cell serves both. The follower, lna_sf, is an NMOS M7 with a gate
stopper, over a mirrored sink M8 whose gate is decoupled on the cell.

The kit's RF model adds 40 ohm of gate resistance to every instance, whatever
its width, and m= divides it. Every RF device is therefore drawn as many small
copies of two or ten fingers.

| device | cell | w (per copy) | l | ng | m | total width | current | first cut |
|---|---|---|---|---|---|---|---|---|
| M3 (CS) | lna_gain | 4 um | 0.13 um | 2 | 28 | 112 um | 6.3 mA (A and B) | 80 um, 4 mA (A), 5 mA (B) |
| M4 (CG) | lna_gain | 4 um | 0.13 um | 2 | 44 | 176 um | same | 80 um |
| M7 (follower) | lna_sf | 5 um | 0.13 um | 2 | 30 | 150 um | 5.7 mA | 400 um, 10 mA |
| M8 (sink) | lna_sf | 25 um | 0.13 um | 10 | 9 | 225 um | 5.7 mA | 500 um, 10 mA |

| part | cell | kit device | value |
|---|---|---|---|
| C1, coupling | lna_gain | cap_cmim 45 x 45 um | 3.0 pF (first cut 1.84 pF) |
| R1, bias feed | lna_gain | rhigh 0.5 x 10 um | about 33 kohm |
| R2, cascode gate feed | lna_gain | rppd 0.5 x 5 um | 2.7 kohm |
| C2, cascode gate decoupling | lna_gain | cap_cmim 50 x 50 um | 3.75 pF |
| R1, gate stopper | lna_sf | rppd 60 x 0.5 um | 3.3 ohm (first cut 45 x 0.5 um, 4.4 ohm) |
| R3, gate shunt to VDD | lna_sf | rppd 2 x 1.9 um | 281 ohm |
| R2, sink gate feed | lna_sf | rppd 0.5 x 5 um | 2.7 kohm |
| C1, sink gate decoupling | lna_sf | cap_cmim 60 x 60 um | 5.4 pF |
| wire estimates | lna_gain | C | OUT 10 fF, cascode node 5 fF, gate 5 fF |
| wire estimates | lna_sf | C | OUT 10 fF, M7 gate 5 fF |
| CE3, gate estimate | lna_gain | C | 44 fF from G to VSS, 20 % of M3's 215 fF at tt |
| CE7, gate estimate | lna_sf | C | 52 fF from G to OUT, 20 % of M7's 263 fF at tt |

Each VB line is the gate of a diode-connected master with the stage device's
L and finger width. The copies of the common trimmed master MPM (25 uA a
unit at the nominal base) set each master's current.

| line | stage device | master | ratio | MPM units |
|---|---|---|---|---|
| VB2 | stage A's M3, 28 x 4 um | sg13_lv_nmos w=4u l=0.13u ng=2 | 1/28 | 10 |
| VB3 | stage B's M3, 28 x 4 um | sg13_lv_nmos w=4u l=0.13u ng=2 | 1/28 | 10 |
| VB4 | M8, 9 x 25 um | sg13_lv_nmos w=17.5u l=0.13u ng=7 | 1/12.9 | 19 |

The stage currents are not exactly the ratio times the master currents,
because the stage devices sit at a lower VDS than their diode-connected
masters. The currents that the sp bench prints are in Layout estimates.

The rest of this section and the Results below describe the first cut
(stages at 4 and 5 mA, follower at 10 mA, LD2 1.02 nH, LD3 0.16 nH).

The tanks are ind_q10 from VDD to OUT in lna_top. LD2 = 1.02 nH puts stage A's
peak at 9.9 GHz. LD3 = 0.16 nH puts stage B's peak at 17.2 GHz, below the
planned 18.5 GHz, because the gate stopper's loading rises with frequency and a
lower tune lifts 10 and 14 GHz. Tuned to 18.3 GHz (0.14 nH), the three stages
give 4.5, -0.9 and 2.3 dB at 10, 14 and 18 GHz (tt, nominal currents), which
misses the budget at 10 GHz.

Stage A's input, as the tank of stage 1 sees it, is 174 fF in parallel with
about 920, 500 and 210 ohm at 10, 14 and 18 GHz (tt). Most of that loss is
M3's Cgd working against the cascode node. With LD1 near 15.5 GHz this load
sits beside LD1's own Rp, so the input stage must budget for it.

## Results

The testbench drives the chain from a stand-in of stage 1: a 12 mS
transconductance from a 50 ohm-driven input, with 1 kohm and 100 fF at its tank
and LD1 = 0.394 nH from VDD (resonant at 15.5 GHz with stage A's input). RFOUT
carries the 150 fF mixer. All figures are schematic simulations.

With the masters exactly at 1/20 of the nominal currents, the stage devices
carry less than nominal, because they sit at a lower VDS than their
diode-connected masters. At tt stage A carries 3.63 mA, stage B 4.46 mA and
M8 9.67 mA. A second testbench scales each master until its stage carries
exactly 4, 5 and 10 mA, which is where the trim should leave them if the
replica tracks. Gain from stage 1's tank to RFOUT (stages A, B and the
follower) in dB:

| corner | masters at 1/20, 10 / 14 / 18 GHz | stage currents nominal, 10 / 14 / 18 GHz |
|---|---|---|
| tt | 4.97 / 0.79 / 1.97 | 6.10 / 1.78 / 3.15 |
| ss_hot | 0.78 / -3.24 / -2.49 | 2.13 / -2.13 / -0.80 |
| ss_cold | 3.84 / -0.45 / 0.29 | 5.27 / 0.81 / 2.43 |
| ff_cold | 7.74 / 3.56 / 4.63 | 8.14 / 3.92 / 4.78 |

The budget for these stages is 5, -3 and 2 dB at tt. With nominal currents it
is met at every frequency. With the masters at exactly 1/20 it is missed by
0.03 dB at 10 and 18 GHz. With the input stage at its estimated 12, 20 and
15 dB, the whole amplifier would have about 18.1, 21.8 and 18.2 dB at tt, so the
flatness stretch goal of 2 dB is missed (3.7 dB).

Per-stage gains at tt with nominal currents, in dB:

| stage | 10 GHz | 14 GHz | 18 GHz |
|---|---|---|---|
| stand-in, source to its tank | -5.80 | 3.17 | 1.52 |
| stage A | 17.48 | 6.12 | 0.89 |
| stage B | -8.31 | -0.59 | 6.71 |
| follower | -3.06 | -3.75 | -4.46 |
| 2·Vout/Vs of the chain | 0.30 | 4.95 | 4.67 |

The follower alone, driven at VDD through 25 ohm into 150 fF, with M8 at 10 mA:

| corner | gain at 1 / 10 / 14 / 18 GHz (dB) | -3 dB frequency | RFOUT DC | M8 VDSsat | margin at 160 mV swing |
|---|---|---|---|---|---|
| tt | -2.05 / -3.06 / -3.75 / -4.45 | 21.5 GHz | 535 mV | 185 mV | 190 mV |
| ss_hot | -2.16 / -3.31 / -4.06 / -4.81 | 19.9 GHz | 400 mV | 197 mV | 42 mV |
| ss_cold | -1.93 / -2.90 / -3.57 / -4.27 | 21.8 GHz | 351 mV | 172 mV | 20 mV |
| ff_cold | -1.91 / -2.81 / -3.44 / -4.10 | 23.0 GHz | 665 mV | 170 mV | 335 mV |

A 14 GHz tone of 160 mV peak at RFOUT swings 166 mV up and 146 mV down at
ss_cold. The ratio is the same at tt and ff_cold, so the trough is the
follower's own asymmetry and not M8 leaving saturation.

Stability: the chain never rises outside 10 to 18 GHz above its in-band
maximum (the highest out-of-band point is 4.2 dB or more below it at every
corner). After a 10 mV step at the source, the largest deviation 0.5 to 1.0 ns
later is 29 to 33 dB below that of the first 0.5 ns at every corner.

We also ran the nominal-current chain and the follower at four crossings
(fast and hot at 1.08 V, slow and cold at 1.32 V, typical and cold at 1.08 V,
slow and hot at 1.32 V). All stay stable and keep M8 saturated. The weakest of
them is fast and hot at 1.08 V, with 4.02, 0.01 and 0.68 dB at 10, 14 and
18 GHz.

## Chain retune

The first cuts of the three RF cells, put together with T1 and the tanks, gave
only 10.6, 12.9 and 10.6 dB at 10, 14 and 18 GHz at tt, so we retuned lna_gain,
lna_sf and the tanks together behind the real input stage. The testbench drives
RFIN from a 50 ohm port behind 100 pF and takes RFOUT to a second 50 ohm port
behind 100 pF. Gain into the mixer is S21·(1 + ΓL)/(1 - S22·ΓL) with ΓL of
150 fF, and mu is taken from 1 to 40 GHz in the same sweep. NF comes from
.noise with RFOUT loaded by 150 fF and the source held at 290 K. Each stage is
biased by an ideal current into its 1/20 master, set so that the stage carries
its nominal current at every corner, which is where the trim should leave it.
The supply is ideal.

Most of the gain was lost at RFOUT. M8's 500 um drain put about 820 fF there,
and the 400 um M7 loaded stage B's tank so heavily that LD3 had to be 0.16 nH.
We moved current from the follower into the gain stages. At 5 mA the follower
is 160 um over 350 um, and stage B's tank can use 0.253 nH. Stages A and B run
7 mA each in the same 80 um M3, with M4 widened to 128 um so that M3 keeps its
VDS at 1.08 V. Total RF current is 24 mA (5, 7, 7 and 5 mA), as before. The
tanks were tuned for the largest least gain at ss_hot, the corner with the
least gain, while keeping S11, mu and the 14 GHz gain at tt.

| item | first cut | now |
|---|---|---|
| stage currents (M1, A, B, follower) | 5, 4, 5, 10 mA | 5, 7, 7, 5 mA |
| LD1, LD2, LD3 (lna_top) | 0.43, 0.98, 0.17 nH | 0.53, 0.84, 0.253 nH |
| M4 | 80 um | 128 um |
| C1 (coupling) | 1.84 pF | 3.0 pF |
| M7, M8 | 400 um, 500 um | 160 um, 350 um |
| gate stopper | 4.4 ohm | 3.3 ohm |

Each stage's gain at tt and ss_hot, in dB (stage 1 is 2·V(OUT)/Vs):

| stage | tt 10 / 14 / 18 GHz | ss_hot 10 / 14 / 18 GHz |
|---|---|---|
| stage 1 with T1 and LD1 | 7.8 / 13.4 / 5.1 | 6.3 / 12.2 / 4.1 |
| stage A | 19.3 / 8.1 / 2.4 | 16.6 / 5.9 / 0.3 |
| stage B | -2.4 / 5.3 / 19.0 | -4.7 / 2.8 / 16.0 |
| follower into 150 fF | -3.9 / -4.9 / -5.8 | -4.2 / -5.3 / -6.3 |
| 2·Vout/Vs | 20.9 / 21.9 / 20.7 | 14.0 / 15.6 / 14.2 |

Results with nominal stage currents (schematic, ideal supply):

| corner | gain at 10 / 14 / 18 GHz | least gain, 10 to 18 GHz | S11 at 10 / 14 / 18 GHz | S11 worst, 11 to 17 GHz | mu least, 1 to 40 GHz | NF at 10 / 14 / 18 GHz |
|---|---|---|---|---|---|---|
| tt | 20.9 / 21.9 / 20.7 dB | 20.3 dB | -9.3 / -16.2 / -14.2 dB | -10.5 dB | 1.22 | 4.74 / 5.17 / 7.61 dB |
| ss_hot | 14.0 / 15.6 / 14.2 dB | 14.0 dB | -9.2 / -16.1 / -14.5 dB | -10.6 dB | 1.22 | 6.73 / 6.84 / 10.31 dB |
| ss_cold | 18.9 / 20.0 / 19.0 dB | 18.6 dB | -9.3 / -16.5 / -14.8 dB | -10.5 dB | 1.22 | 4.43 / 4.75 / 7.46 dB |
| ff_cold | 24.5 / 25.1 / 23.0 dB | 23.0 dB | -9.5 / -17.1 / -14.9 dB | -10.7 dB | 1.22 | 3.57 / 3.99 / 5.98 dB |

The first cut gave 6.39, 6.07 and 7.99 dB of NF at tt in the same testbench.
The highest in-band gain is 23.2 dB at tt and 27.7 dB at ff_cold, so flatness
is 2.9 dB at tt and 4.7 dB at ff_cold. mu is lowest at 40 GHz at every corner.
A 10 mV step at the source rings down by 37 dB (ff_cold) to 41 dB (tt) within
1 ns and by 90 dB within 3 ns. A 14 GHz tone in a transient gives 21.9 dB at tt,
as the sweep does. With the masters left at their tt currents, ss_hot draws
4.45, 6.43, 6.43 and 4.46 mA and still gives 13.2 dB least gain.

Master currents that give the nominal stage currents, in uA (VB1 master with
60 ohm in its source):

| corner | VB1 (M1, 5 mA) | VB2 (7 mA) | VB3 (7 mA) | VB4 (M8, 5 mA) |
|---|---|---|---|---|
| tt | 276 | 395 | 395 | 260 |
| ss_hot | 314 | 434 | 434 | 295 |
| ss_cold | 315 | 441 | 441 | 308 |
| ff_cold | 251 | 369 | 369 | 235 |

Headroom at ss_cold: RFOUT sits at 324 mV and M8's VDSsat is 156 mV, so a
160 mV trough leaves 8 mV. In a transient at 14 GHz with the source raised until
RFOUT swings about 160 mV, RFOUT rises 170 mV and falls only 108 mV, and its
lowest point (217 mV) stays 61 mV above VDSsat. The fall is limited by M7
running short of current into the load, not by M8. The gain is then 1.2 dB
below its small-signal value at ss_cold, and 1.05 dB below at tt with 28.9 mV
of source amplitude, which puts the input 1 dB compression near -27 dBm at
14 GHz (tt, transistors). The first cut's 10 mA follower swung 175 mV up and
134 mV down at ss_cold. In the gain stages M3 sits 8 mV (ss_hot) and 18 mV
(ss_cold) below the model's VDSsat, against 150 mV above at tt.

Note that the follower's input conductance is now negative from 2 to about
22 GHz (-2.7 mS at 14 GHz at ff_cold), because M7 is smaller against the same
load. Stage B's tank loss outweighs it at every corner, and the 3.3 ohm
stopper trades 0.8 dB at ss_hot for a ringdown of 37 dB in 1 ns instead of
40 dB at ff_cold. A larger stopper is the first thing to try if the extracted
follower rings.

## Layout estimates

The chain now carries the estimates that the drawn core will bring: the
supply routes and taps and 30 fF on each tank node (upper level notes), and
20 % more gate capacitance on M1, M3 and M7 (CE1, CE3, CE7, each beside its
device and removed once the cell is drawn). CE3 sits beside M3's Cgs from G
to VSS. CE7 sits beside M7's Cgs from G to OUT, where the follower bootstraps
it as it does its own Cgs. The sp bench prints each estimate over the gate
capacitance of its device at every corner (`m3a_gate_estimate_ratio`,
`m3b_gate_estimate_ratio`, `m7_gate_estimate_ratio`, 0.185 to 0.205 over the
four corners).

These estimates cost far more than the margins of the first build. With the
first build's sizes and the tanks retuned for the least gain at ss_hot, the
least gain fell from 13.07 dB to 6.17 dB at ss_hot (attempt 1 below). Taken
one at a time before a retune, the supply routes cost 1.0 dB, the tank
estimates alone took the least gain to 7.5 dB at 18 GHz, and CE3 and CE7
cost 2.9 and 2.3 dB at 18 GHz. The extra capacitance lowers the Rp of every tank (Rp = Q/(ωC) at a
fixed Q of 10), so a retune brings the centre back but not the gain.

### Headroom

Every cascode gate sits at VDD, so M3's VDS is VDD less M4's VGS. M3 is now
28 copies at 6.3 mA (56 uA/um, against 88 uA/um before) and M4 44 copies
(36 uA/um), which leaves M3 63 mV at ss_cold. A lower density in M3 cost
less gain than a wider M4, whose drain is the largest capacitance on the
tank (attempt 4 below). M8 is 9 copies at 5.7 mA. The sp bench prints the
current and VDS - VDSAT of every RF device:

| device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| stage A's M3 | 6.32 mA, 234 mV | 6.56 mA, 74 mV | 6.34 mA, 63 mV | 6.17 mA, 385 mV |
| stage A's M4 | 475 mV | 487 mV | 554 mV | 470 mV |
| stage B's M3 | 6.32 mA, 235 mV | 6.56 mA, 75 mV | 6.34 mA, 63 mV | 6.17 mA, 386 mV |
| stage B's M4 | 484 mV | 496 mV | 563 mV | 479 mV |
| M7 | 5.69 mA, 493 mV | 5.92 mA, 506 mV | 5.67 mA, 572 mV | 5.63 mA, 489 mV |
| M8 | 284 mV | 125 mV | 116 mV | 433 mV |

### Results

Schematic, every estimate in place, from
`signoff sim signoff/lna.toml sp --corner CORNER --samples 0` and the nf
bench in the same way. Gain is 2·Vout/Vs into the 150 fF mixer.

| corner | code | least gain, 10 to 18 GHz | gain at 10 / 14 / 18 GHz | S11 worst, 11 to 17 GHz | mu, 1 to 40 GHz | mu in the band | NF at 10 / 14 / 18 GHz |
|---|---|---|---|---|---|---|---|
| tt | 11 | 12.38 dB | 12.4 / 14.6 / 12.9 dB | -10.49 dB | 1.291 | 1.449 | 6.07 / 5.68 / 10.12 dB |
| ss_hot | 23 | 8.49 dB | 8.5 / 11.4 / 8.9 dB | -10.41 dB | 1.290 | 1.476 | 7.60 / 6.97 / 12.60 dB |
| ss_cold | 24 | 12.27 dB | 12.9 / 14.7 / 13.3 dB | -10.37 dB | 1.290 | 1.408 | not run |
| ff_cold | 3 | 14.54 dB | 14.6 / 16.3 / 14.9 dB | -10.71 dB | 1.290 | 1.412 | not run |

The least gain misses the specification's 13 dB at tt, ss_hot and ss_cold,
and the 14.5 dB target at every corner. S11, mu, the headroom and the power
(33.9 mW at tt from the trim bench, 23.3 mA in the RF stages) meet their
targets. The main bench gives 14.3 dB at 14 GHz at tt, against 14.6 dB from
sp.

Stage gains with the 50 ohm ports in place (sp bench, in dB, 10 / 14 / 18 GHz):

| stage | tt | ss_hot |
|---|---|---|
| stage 1, v(out1)/v(rfin) | 5.2 / 10.7 / 1.0 | 3.9 / 10.1 / 0.4 |
| stage A | 14.8 / 5.0 / -0.6 | 13.8 / 3.9 / -1.7 |
| stage B | -4.1 / 2.6 / 13.0 | -5.2 / 1.3 / 12.3 |
| follower into the 50 ohm port | -6.2 / -4.7 / -6.3 | -7.2 / -4.8 / -6.6 |

### Attempts at the gain target

| attempt | change | least gain tt | least gain ss_hot | S11 worst, ss_hot | headroom at ss_cold |
|---|---|---|---|---|---|
| 1 | first build's sizes, every estimate, LD1 to LD3 retuned at ss_hot (0.415, 0.708, 0.206 nH) | not run | 6.17 dB | -11.50 dB | M1 -5 mV, M3 -13 mV |
| 2 | joint coordinate search at ss_hot over the copies of M1, M2, M3, M4, M7 and M8, the master units, LD1 to LD3, L2 and the series inductor, with 65 mV of headroom at ss_hot and 24.5 mA in the RF stages: M2 14, M3 22, M4 48, M8 12 copies | 12.01 dB | 7.75 dB | -9.50 dB | M1 84 mV, M3 51 mV |
| 3 | as 2 with the gain stages at 7.3 mA (MPV2 and MPV3 at 15 units, 25.5 mA in the RF stages) | 13.06 dB | 8.20 dB | -9.50 dB | M3 28 mV |
| 3a | as 2 with 24 pF tap capacitors | 12.06 dB | not run | | |
| 3b | search as 2 at tt with 25 mA in the RF stages and tt headroom floors that stand for 50 mV at ss_cold | 12.56 dB at 24.5 mA, back to 11.9 dB once M3 kept its headroom | not run | | |
| 4 | search as 2 from a less dense M3 with fewer M4 (28 and 44 copies), M2 12, M7 30, M8 9, then M1 back to 20 copies and MPV4 at 19 units (adopted) | 12.38 dB | 8.49 dB | -10.41 dB | M1 69 mV, M3 63 mV |
| 4a | one more search round from 4: M2 at 13 copies and 0.18 nH of series inductance (not taken, the step is small) | not run | 8.77 dB | -10.24 dB | not run |

Attempt 3 meets 13 dB at tt only by spending 2 mA that the power budget does
not have and the 50 mV of M3's headroom. With attempt 4 and the gain stages
at 7.1 mA (MPV2 and MPV3 at 11 units) the least gain is 8.92 dB at ss_hot
and 12.69 dB at ss_cold, but M3 keeps only 47 mV at ss_cold. None of the
attempts comes within 4 dB of 13 dB at ss_hot. The gain-bandwidth of three Q = 10 tanks loaded by
the estimated capacitance is the limit, so the gain at ss_hot needs a change
of the plan (for example a fourth gain stage, or more current) and goes back
to design review.

## Follower gate network

The follower drives the 150 fF mixer, so its source lags the gate and the
current in Cgs takes a part in antiphase with the gate voltage. Seen from IN
this is a negative resistance of about gm/(ω²·Cgs·CL) in series with the
gate capacitance. On the extracted cell at c5eed45 the real part of the input
admittance was negative from 1 GHz up, down to -2.3 to -2.9 mS near 17 to
18 GHz, and IN is the node of stage B's tank (LD3). The tank's loss at Q = 10
outweighs it, but not by much: with every inductor at Q = 20 the least mu in
the band falls to 1.18 at ff_cold (below), and an earlier copy of the macro
with its inductors at Q = 20 reached mu 0.85 in the band and rang. So the
follower with its gate network must keep Re(Y_in) at IN above zero from 1
to 40 GHz at every corner, and we aim at +0.5 mS. This must hold with the
150 fF taken directly and through the series inductor LO of the plan (0.4
or 0.75 nH, at Q = 10 or 20).

### How it is measured

A scratch deck, not kept in the project, holds five copies of lna_sf on an
ideal supply, one for each load: no LO, and LO of 0.4 and 0.75 nH as ind_q10
and as a Q = 20 copy of it with half the series and half the parallel loss.
IN is held at VDD by its own AC source, so Y_in = -I/V there. VB comes from
a DC sweep that gives every sink 6.1 mA (0.628 V at tt). The AC sweep runs
from 1 to 40 GHz in 0.1 GHz steps, and the deck prints the least Re(Y_in)
with its frequency and the gain from IN to the 150 fF at 10, 14 and 18 GHz.
A sixth copy, driven at OUT by a test current with IN at AC ground, gives
the capacitance that the follower drives. The deck runs with `signoff sim
CONFIG yin --corner tt,ss_hot,ss_cold,ff_cold -j 2` on a scratch
configuration with the specification's four corners and lna_sf's grouped
extracted netlist, and with `--schematic` for the schematic.

### Choice

The negative part needs different things across the sweep. At 1 GHz the
gate looks like 137 fF (1.2 kohm), so +0.5 mS there would take some 700 ohm
in series, while near 18 GHz a few ohms do. Only a shunt conductance helps
at the low end. We tried the candidates first with ideal parts in place of
R1 in the extracted netlist of c5eed45 (scratch deck). The least Re(Y_in) is
taken over the four corners and the five loads, the gain and Re(Y_in) at
18 GHz are at tt without LO. Re(Y_in) at 18 GHz stands for the load that the
network puts on stage B's tank at its peak.

| gate network | least Re(Y_in) | follower gain, 10 / 14 / 18 GHz | Re(Y_in) at 18 GHz |
|---|---|---|---|
| 3.3 ohm (as drawn) | -2.90 mS | -3.18 / -4.00 / -4.82 dB | -2.62 mS |
| 20 ohm | -0.75 mS | -3.04 / -3.90 / -4.89 dB | +2.88 mS |
| 20 ohm, 700 ohm to VDD | +0.65 mS | -3.28 / -4.14 / -5.12 dB | +3.94 mS |
| 20 ohm with 0.5 pF across, 700 ohm to VDD | +0.15 mS | -3.88 / -5.09 / -6.26 dB | +0.38 mS |
| 6.5 ohm, 350 ohm to VDD | +0.72 mS | -3.30 / -4.11 / -4.92 dB | +1.24 mS |
| 3.3 ohm, 280 ohm to VDD | +0.69 mS | -3.29 / -4.11 / -4.92 dB | +0.95 mS |

A larger stopper lifts the conductance as ω², so it loads the top of the
band long before it mends 5 to 10 GHz (20 ohm alone still leaves -0.75 mS
at 8.6 GHz with 0.75 nH at Q = 20). A capacitor across the stopper adds
reactance in series with the gate, which costs 0.7 to 1.4 dB of follower
gain and leaves less margin than the same shunt without it. A resistor from the gate to VDD, the
gate's own bias through LD3, adds a flat conductance. Once the shunt is in
place the follower's gain hardly depends on the split (6.5 ohm with 350 ohm
and 3.3 ohm with 280 ohm differ by 0.01 dB), so we chose on the load left
on stage B's tank. With the kit's rppd, 6.7 ohm with 347 ohm gave 0.3 dB
less gain at 18 GHz in the sp bench than 3.3 ohm with 282 ohm (tt and
ss_hot, scratch configurations). R1 therefore stays at 3.3 ohm, and
R3, rppd 2 x 1.9 um (281 ohm), joins G to VDD. It carries no DC current.
rhigh would move by 15 % between 27 and -40 C, so R3 is rppd.

In the layout R3 sits beyond the right end of R1 with its lower end on R1's
gate plate, and its upper end reaches the follower's drain strap (VDD) on
metal3. The cell grew from 6266 to 6374 um2 because R2 moved right of R3.

### Results

Least Re(Y_in) from 1 to 40 GHz, the worst of the five loads, in mS (scratch
deck; before is c5eed45, after is b3d2ff7):

| corner | before, extracted | after, extracted | before, schematic | after, schematic |
|---|---|---|---|---|
| tt | -2.54 (no LO, 17.5 GHz) | +1.00 (no LO, 17.7 GHz) | -2.70 (0.4 nH Q 20, 14.2 GHz) | +0.88 (0.4 nH Q 20, 14.2 GHz) |
| ss_hot | -2.27 (no LO, 16.6 GHz) | +0.97 (no LO, 16.9 GHz) | -2.43 (0.4 nH Q 20, 13.8 GHz) | +0.85 (0.4 nH Q 20, 13.8 GHz) |
| ss_cold | -2.60 (no LO, 17.7 GHz) | +0.66 (no LO, 17.9 GHz) | -2.78 (0.4 nH Q 20, 14.4 GHz) | +0.52 (0.4 nH Q 20, 14.4 GHz) |
| ff_cold | -2.87 (no LO, 18.1 GHz) | +1.02 (no LO, 18.3 GHz) | -3.01 (0.4 nH Q 20, 14.5 GHz) | +0.92 (0.4 nH Q 20, 14.5 GHz) |

Each load on the extracted cell, before / after, in mS (scratch deck):

| corner | no LO | 0.4 nH, Q 10 | 0.75 nH, Q 10 | 0.4 nH, Q 20 | 0.75 nH, Q 20 |
|---|---|---|---|---|---|
| tt | -2.54 / +1.00 | -2.41 / +1.14 | -2.15 / +1.41 | -2.51 / +1.04 | -2.31 / +1.25 |
| ss_hot | -2.27 / +0.97 | -2.18 / +1.07 | -1.98 / +1.28 | -2.26 / +0.99 | -2.11 / +1.15 |
| ss_cold | -2.60 / +0.66 | -2.48 / +0.80 | -2.21 / +1.07 | -2.58 / +0.69 | -2.38 / +0.90 |
| ff_cold | -2.87 / +1.02 | -2.69 / +1.21 | -2.38 / +1.52 | -2.81 / +1.09 | -2.56 / +1.34 |

Follower gain from IN to the 150 fF without LO, 10 / 14 / 18 GHz in dB
(scratch deck):

| corner | before, extracted | after, extracted | before, schematic | after, schematic |
|---|---|---|---|---|
| tt | -3.18 / -4.00 / -4.82 | -3.22 / -4.02 / -4.82 | -3.09 / -3.84 / -4.57 | -3.20 / -3.94 / -4.67 |
| ss_hot | -3.54 / -4.41 / -5.26 | -3.55 / -4.41 / -5.25 | -3.43 / -4.23 / -5.00 | -3.53 / -4.33 / -5.10 |
| ss_cold | -3.09 / -3.86 / -4.62 | -3.12 / -3.87 / -4.63 | -3.02 / -3.73 / -4.43 | -3.12 / -3.83 / -4.54 |
| ff_cold | -2.90 / -3.67 / -4.46 | -2.95 / -3.70 / -4.47 | -2.82 / -3.52 / -4.22 | -2.93 / -3.63 / -4.33 |

With LO the gain moves by as little (0.11 dB at most). The extracted cell
loses less than the schematic because the flip of M8 (below) takes some
capacitance off OUT. The block row of the drawn cell (`signoff run` of
lna_sf's configuration at b3d2ff7) reads -3.93, -4.60 and -3.39 dB at tt,
ss_hot and ff_cold, against -3.89, -4.59 and -3.33 dB before.

### Cost in the chain

The negative conductance was part of stage B's gain near 18 GHz, so the
chain pays for the network there. The sp bench on the extracted core
(`signoff sim signoff/lna.toml sp --corner CORNER --samples 0`, the before
column through a scratch configuration that names the cell as built at
c5eed45), in dB:

| corner | least gain, before | least gain, after | gain at 18 GHz, before / after | stage B at 18 GHz, before / after | least gain, after, with LO 0.4 nH |
|---|---|---|---|---|---|
| tt | 17.10 | 12.15 | 17.10 / 12.15 | 16.73 / 12.34 | 17.41 |
| ss_hot | 11.61 | 7.50 | 11.61 / 7.50 | 14.72 / 10.97 | 12.81 |
| ss_cold | 16.77 | 12.20 | 16.77 / 12.20 | 16.85 / 12.75 | 17.40 |
| ff_cold | 19.53 | 14.77 | 20.37 / 14.77 | 18.12 / 13.17 | 19.86 |

The least gain sits at 18 GHz in every case but ff_cold before. S11 and mu between the 50 ohm
ports move by less than 0.04 dB and 0.01. The last column is a scratch copy
of the upper level with LO (ind_q10, 0.4 nH) between the follower and
RFOUT. It brings the least gain back above the before column, with mu at
1.225. With 0.75 nH the least gain is 15.36 dB at tt and mu 1.110.

With every inductor and T1 at Q = 20 (scratch copy of the passives, sp
bench), the least mu from 10 to 18 GHz rises from 1.327, 1.434, 1.281 and
1.180 to 1.550, 1.604, 1.514 and 1.451 at tt, ss_hot, ss_cold and ff_cold,
and the least gain falls from 18.58, 14.56, 18.14 and 20.84 dB to 15.91,
11.05, 16.05 and 18.62 dB.

The main bench (`signoff sim signoff/lna.toml main`, same arrangement) gives
a 14 GHz tone gain 0.6 to 0.7 dB lower at every corner (19.24 to 18.61 dB
at tt, 15.09 to 14.48 dB at ss_hot). The ring-down 1 ns after the tone moves
from -36.2, -34.9, -33.9 and -35.1 dB to -34.7, -34.8, -32.3 and -36.0 dB at
tt, ss_hot, ss_cold and ff_cold. The network does not mend the ring-down,
which the upper level notes trace to a 10.6 GHz mode of LD1 and LD2.

### RFOUT after the flip of M8

M8 is now drawn with its sources on the outer diffusions of each copy
(S D S ... D S, five drains on ten fingers), so RFOUT has only inner, shared
drains. The copies stay separate instances 0.6 um apart, and the grouping of
the extracted fingers still counts two outer diffusions (now sources) a copy.
In the flipped row only the drains get the generator's via1 and metal2.

| RFOUT (net OUT) | before, c5eed45 | after, b3d2ff7 |
|---|---|---|
| Magic's wiring capacitance, sum of the net-to-net lines | 107.8 fF (VSS 49.7, VDD 32.3, GS 21.0) | 106.3 fF (VSS 49.2, VDD 32.3, GS 20.1) |
| M8's drain diffusion, nine copies (grouped netlist) | 49.5 um2, 310 um | 42.8 um2, 259 um |
| capacitance that the follower drives at 14 GHz, extracted (scratch deck) | 350.9 fF (tt), 355.6 fF (ss_cold) | 343.0 fF (tt), 347.6 fF (ss_cold) |

The flip takes about 8 fF off RFOUT at every corner, and most of that is
junction capacitance. The wiring capacitance hardly moves, because most of
it is the coupling between the drain and source columns inside each device.

## Design failures

- The first follower lost 5 dB at 10 GHz. It was one instance with 160
  fingers, and the RF model's 40 ohm gate resistance sat in series with 500 fF.
  Every RF device is now split into copies with m=, which also cut stage B's
  input loss on stage A's tank.
- With a 20 ohm gate stopper, stage B gave -7 dB at 18 GHz. The stopper in
  series with M7's Cgd loaded stage B's tank to about 25 ohm. With no stopper,
  stage B peaked at 23 dB, because the follower's negative input conductance
  (about -4.6 mS at 15 GHz) cancelled the tank's loss. The stopper is now
  4.5 ohm, which makes the follower's input conductance positive above 14 GHz
  at every corner (+0.5 mS at 15 GHz at ff_cold).
- A silicided-poly stopper fell from 4.0 to 3.0 ohm at ff_cold, where gm is
  highest, and the gain of these stages at 18 GHz rose 5.6 dB over tt. The
  stopper is now rppd, which moves by less than 10 %, and the rise is 1.6 dB.
- M8's gate was decoupled by 0.6 pF behind 2.7 kohm. M8's Cgd then fed RFOUT
  back to its own gate, which cost 0.8 dB at 10 GHz. The gate now has 5.4 pF.
- The cascode gate first had 1.35 pF. The cascode's gate impedance costs gain
  (0.9 dB at 10 GHz in stage A with 0.6 pF), so C2 is now 3.75 pF, which gave
  the chain 0.4 dB at 10 GHz.
- With M7 at 320 um and M8 at 400 um, M8 left saturation by 15 mV at ss_cold
  with 10 mA and 160 mV of swing. M7 is now 400 um and M8 500 um, which costs
  about 0.7 dB at 10 GHz and 1.7 dB at 18 GHz.
- With a 60 um cascode, stage B's M3 sat only 10 mV above VDSsat at ss_cold.
  M4 was then made the same size as M3.
- In the chain retune, narrowing M7 to 200 um without retuning LD3 lost
  1.8 dB, because M7's input had been part of stage B's tank. Every later step
  retuned LD1, LD2 and LD3 together.
- Gain devices of 64 um at 6 mA gave 23 dB at tt but only 9.9 dB at ss_hot,
  where M3 sat at VDS 0.22 V against 0.33 V of VDSsat under the cascode. M3 is
  back at 80 um, and M4 is wider than M3 to lower its VGS.
- A 4 mA follower (120 um over 300 um) gave 0.5 dB more at ss_hot but fell only
  99 mV at RFOUT for 176 mV up at ss_cold, because M7 ran out of current into
  the load. The follower runs 5 mA.
- A gate stopper in front of M3 (2 to 50 ohm, a plain resistor inserted in
  the extracted netlist only) was tried against the ring-down of the whole chain. At 6 ohm
  it damps the 11 GHz mode, but the least gain at ss_hot falls to 12.95 dB and
  NF at 18 GHz rises by 0.14 dB, while a second mode on LD3 near 17 GHz keeps
  the ring-down at ff_cold at -35.3 dB. lna_gain has no stopper. The figures
  are in the upper level notes (Ring-down after the tone, attempt 5).

## Open points

- With every estimate in place the least gain misses 13 dB at tt, ss_hot and
  ss_cold (Layout estimates, Attempts). The notes below are from the ideal
  supply and no estimates.

- The stage currents depend on VDS, which the diode-connected masters do not
  share. The master currents above are 4 to 13 % more than 1/20 of the stage
  currents at tt. The trim corrects this only as far as the replica shares the
  same VDS.
- The least gain at ss_hot (14.0 dB schematic) leaves 1 dB for extraction and
  trim error against the specification's 13 dB. NF at 18 GHz is 7.6 dB at tt
  and 10.3 dB at ss_hot, set by the input stage.
- The follower still costs 3.9 to 5.8 dB at tt. Its pole is below the 35 GHz
  of the design review (R12), mostly from M8's drain.
- Input compression near -27 dBm at 14 GHz (tt) misses the -25 dBm stretch
  row. A stronger follower buys it back at the cost of gain at ss_hot.
- The follower's gate shunt R3 costs the chain 4.1 to 5.6 dB at 18 GHz on
  the extracted core (Follower gate network, Cost in the chain) on the
  tanks of the first drawn core. LO in lna_top and the retune of the whole
  chain gave it back (design notes "Upper level and benches", Rebuild on the
  devices as drawn).

## Not run

Mismatch, the real bias block and trim, the bond wire and supply decoupling,
the crossings for the retuned chain, and any layout. The chain was run at the
four locked corners with ideal masters and an ideal supply only.
