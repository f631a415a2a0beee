# lna_in: input stage

## Design

M1 is the common-source input device and M2 the common-gate cascode above it.
T1 and LD1 are placed in lna_top, outside the cell. L2 of T1 runs from SRC to
VSS and L1 from DRN1 to CAS, wound so that the mutual inductance opposes. The
gate carries nothing but the bias feed, so the match comes from Cgs, Cgd and T1
as in the architecture (Input stage).

| item | value | why |
|---|---|---|
| M1 | 20 instances of w=9.375u l=0.13u ng=5 (187.5 um, 1.875 um fingers), rfmode=1 | see below |
| M2 | 15 instances of w=7.5u l=0.13u ng=4 (112.5 um, 1.875 um fingers), rfmode=1 | sets M1's VDS at 1.08 V, see Headroom; 4 fingers a copy keep OUT on inner, shared diffusions |
| R1, gate bias feed | rppd w=0.5u l=10u, 5.3 kohm, VB1 to RFIN | no DC current |
| C1, cascode gate decoupling | cap_cmim 36 um x 36 um, 1.9 pF, CG to VSS | holds CG at AC ground on the cell |
| R2, cascode gate feed | rppd w=2u l=1u, 160 ohm, VDD to CG | keeps the bond wire out of CG |
| wire estimates | 10 fF at RFIN and OUT, 5 fF at DRN1 and CAS | |
| CE1, gate estimate | 55 fF from RFIN to SRC, 20 % of M1's gate capacitance at tt | removed once the cell is drawn |
| T1 | xfmr_q10 l1=0.1375n l2=0.55n k=0.78 (n = 2) | match at 11 to 17 GHz with CE1 in place |
| series inductor (lna_top) | ind_q10 l=0.165n between DRN1 and L1 | 0.6 dB of least gain and 0.7 dB of NF at tt |
| LD1 | ind_q10 l=0.342n, undamped | retuned with the whole chain and the tank estimates |
| VB1 master (in lna_bias) | sg13_lv_nmos w=9.375u l=0.13u ng=5, diode, 250 uA, 44 ohm in its source | 1/20 of M1, 20 times L2's 2.2 ohm |

T1 is connected as `xfmr_q10 DRN1 CAS SRC VSS`. The dots of xfmr_q10 are at p1
and s1, so the drain current enters L1 at its undotted end (CAS) and L2 at its
dotted end (SRC), and M opposes. Swapping SRC and VSS gave S11 near -4 dB, which
is a quick check of the winding sense.

Two properties of the kit's RF model set the sizes. Every instance of
sg13_lv_nmos with rfmode=1 carries about 40 ohm of gate resistance whatever its
finger count (its rg read 40 ohm at 40 and at 160 fingers), so
M1 is split into 20 instances for 2 ohm. With pre_layout=1, which is the
default, Cgd is about 0.78 fF/um and Cgs only 0.64 fF/um at 4.4 mA (Cgd 147 fF,
Cgs 120 fF, gm 42 mS for M1). The Miller shunt across the input is then larger
than Cgs itself. A wider M1 adds more shunt than transconductance, and a wider M2
loads OUT and CAS more than it lowers the Miller gain. We swept M1, M2, L2, k and
LD1 together at tt, holding S11 at -10.5 dB or less from 11 to 17 GHz, and took
the least NF at 18 GHz.

## With the layout estimates

The cell now carries CE1, an estimate of the gate capacitance that the drawn
M1 will add (20 % of the device's own 274 fF at tt). It sits from RFIN to SRC,
beside Cgs, so it lowers ωT·Ls and the branch resonance as the extracted
device will. The sp bench prints its ratio to M1's gate capacitance at every
corner (`m1_gate_estimate_ratio`, 0.19 to 0.20), measured on a probe copy of
one M1 unit biased at M1's own VGS, VDS and VSB. When M1 changes and the
estimate goes stale, that ratio moves away from 0.2.

With CE1, the tank estimates of lna_top and the supply routes in place, the
input was re-centred with L2 = 0.55 nH (L1 = 0.1375 nH, so n stays 2). The
real part of Zin is then 43 to 48 ohm from 14 to 18 GHz at every corner, and
the reactance stays between -10 and -14 ohm there, so the worst S11 sits at
the 11 GHz edge (-10.37 to -10.71 dB over the four corners). At L2 = 0.507 nH
the worst S11 was -9.50 dB at ss_hot, which left no margin on the -9.5 dB
target, and the 0.3 dB of least gain it gave back was not worth that.

The 0.165 nH inductor between M1's drain and L1 (xls in lna_top) is kept. At
tt it raises the least gain from 11.78 to 12.38 dB and lowers NF at 18 GHz
from 10.82 to 10.12 dB, for S11 of -10.49 instead of -11.18 dB.

### Headroom

M1's VDS is VDD less M2's VGS, so M2 is now 112.5 um (44 uA/um) instead of
56 um (85 uA/um). VDS - VDSAT of M1 was -9 mV at ss_hot at 56 um. It is now:

| corner | M1 current | M1 VDS - VDSAT | M2 VDS - VDSAT |
|---|---|---|---|
| tt | 4.98 mA | 241 mV | 492 mV |
| ss_hot | 5.24 mA | 77 mV | 507 mV |
| ss_cold | 5.07 mA | 69 mV | 570 mV |
| ff_cold | 4.87 mA | 395 mV | 485 mV |

Every figure in this section is schematic, from
`signoff sim signoff/lna.toml sp --corner CORNER --samples 0` and
`signoff sim signoff/lna.toml nf --corner CORNER --samples 0`, with every
estimate of the upper level in place. The whole chain's figures are in the
gain stages' notes (Layout estimates).

### Noise budget

Each entry is that contributor's output noise power over the source
resistor's, so the entries add up to F - 1. "Stages after" holds stage A with
LD2, and stage B with LD3 and the follower. The rest is the gate feeds, the
supply network and the bias.

| contributor | tt 10 GHz | tt 14 GHz | tt 18 GHz | ss_hot 10 GHz | ss_hot 14 GHz | ss_hot 18 GHz |
|---|---|---|---|---|---|---|
| M1 | 0.50 | 0.81 | 1.44 | 0.67 | 1.11 | 1.99 |
| M2 | 0.36 | 0.86 | 1.66 | 0.52 | 1.27 | 2.44 |
| L1 | 0.03 | 0.06 | 0.09 | 0.03 | 0.07 | 0.12 |
| L2 | 0.07 | 0.07 | 0.07 | 0.09 | 0.09 | 0.07 |
| series inductor | 0.01 | 0.03 | 0.08 | 0.01 | 0.04 | 0.11 |
| LD1 | 0.31 | 0.35 | 0.43 | 0.43 | 0.48 | 0.60 |
| stages after: stage A, LD2 | 1.46 | 0.36 | 1.89 | 2.42 | 0.59 | 3.44 |
| stages after: stage B, LD3, follower | 0.17 | 0.10 | 3.43 | 0.42 | 0.25 | 8.03 |
| rest | 0.13 | 0.05 | 0.19 | 0.16 | 0.08 | 0.40 |
| F - 1 | 3.05 | 2.70 | 9.28 | 4.76 | 3.98 | 17.21 |
| NF | 6.07 dB | 5.68 dB | 10.12 dB | 7.60 dB | 6.97 dB | 12.60 dB |

NF is worse than the first build's 7.75 dB (tt) and 10.45 dB (ss_hot) at
18 GHz. M1 and M2 alone already use 3.1 (tt) and 4.4 (ss_hot) against the
budget of 2.16 at 5.0 dB, and the stages after add 5.3 and 11.5 at 18 GHz,
because stage 1 and stage A together now give only 0 to 2 dB of gain there
(stage 1 with the gate estimate and the wider M2, stage A far from its
tank). The wider M2 is needed for the headroom, which the noise may not be
traded against.

### Why a turns ratio near 1 is outside the technique

The specification gives the degeneration as Ls = (1-k)·L2 + 2k·L1. The
physical degeneration of T1 is L2 - M with M = k·sqrt(L1·L2), and the two
agree only when L2 = 4·L1, which is n = 2. At n = 2 the match fixes ωT·Ls at
50 ohm and the resonance fixes L2, and Ls cannot fall below L2/2, so M1's
transconductance from the source is about 1/(2ω·Ls) whatever its width and
its optimum source resistance (13 to 16 ohm) stays far from the 50 ohm that
the match presents. A turns ratio near 1 would let a narrower M1 see its
optimum near 50 ohm, but there the specification's formula no longer
describes the circuit (at n = 1.75, attempt 4 below, it gives 0.375 nH where
the circuit has 0.30 nH), so the variant is outside the technique. Its
estimate of 5.2 to 6.2 dB at ss_hot would still miss 5.0 dB.

## Passive models

ind_q10 puts R = w0·L/20 in series and R = 20·w0·L across the winding, with w0
at 14 GHz. xfmr_q10 splits the loss of each winding the same way and couples
the two with K. L2 at 0.5 nH had 2.2 ohm of DC resistance. At 0.55 nH it has
2.4 ohm, so the scaled source resistors of the VB1 master and the replica
should grow by 10 % to track it (about 1 mV of M1's VGS at 5 mA).

| frequency (GHz) | 10 | 12 | 14 | 16 | 18 |
|---|---|---|---|---|---|
| Q, ind_q10 and each xfmr_q10 winding with k = 0 | 9.44 | 9.87 | 9.99 | 9.90 | 9.68 |
| Q, one T1 winding with the other open, k = 0.78 | 7.83 | 7.84 | 7.65 | 7.36 | 7.02 |

Note that Q falls slightly below 9.5 at 10 GHz. With coupling, the shunt loss of
the open winding is reflected into the driven one, so a winding of T1 measured
alone reads Q of 7 to 7.8. The mutual inductance measured 0.193 nH against
k·sqrt(L1·L2) = 0.195 nH.

## Results of the first cut

The testbench drives RFIN through 100 pF from a 50 ohm port and loads OUT with
lna_gain (stage A, its own LD2 of 1.0 nH, VB from a 1/20 master at 200 uA,
which gives 3.6 mA). The supply is ideal. NF is 10·log10 of the total output noise over
the output noise of the source resistor alone, with the source held at 290 K.
Stage gain is 2·V(OUT)/Vs. The figures below include stage A's noise but not the
stages after it.

| corner | M1 current | M1 VDS | S11 at 10 / 14 / 18 GHz | S11 worst, 11 to 17 GHz | stage gain at 10 / 14 / 18 GHz | NF at 10 / 14 / 18 GHz |
|---|---|---|---|---|---|---|
| tt | 4.40 mA | 0.38 V | -9.3 / -15.4 / -14.9 dB | -10.6 dB | 5.0 / 12.2 / 4.9 dB | 3.70 / 5.26 / 7.31 dB |
| ss_hot | 3.96 mA | 0.26 V | -9.3 / -15.2 / -14.9 dB | -10.6 dB | 3.6 / 10.1 / 4.3 dB | 4.85 / 6.74 / 8.99 dB |
| ss_cold | 3.92 mA | 0.22 V | -9.5 / -15.6 / -15.3 dB | -10.8 dB | 4.7 / 11.7 / 4.5 dB | 3.29 / 4.80 / 6.76 dB |
| ff_cold | 4.77 mA | 0.51 V | -9.5 / -16.1 / -15.3 dB | -10.7 dB | 6.0 / 13.7 / 5.0 dB | 2.78 / 4.02 / 5.82 dB |

S11 meets the specification's -8 dB at every corner and the -10 dB target at
tt. NF misses badly. Stage 1 with stage A already reaches 7.3 dB at 18 GHz at tt
and 9.0 dB at ss_hot, against 4.0 dB typical and 5.0 dB worst for the whole
amplifier. The stage gain is also far below the 12, 20 and 15 dB of the budget.

Noise shares, each as output noise power over that of the source resistor
(F = 1 + the sum):

| contributor | tt 10 GHz | tt 14 GHz | tt 18 GHz | ss_hot 10 GHz | ss_hot 14 GHz | ss_hot 18 GHz |
|---|---|---|---|---|---|---|
| M1 | 0.50 | 0.69 | 1.12 | 0.70 | 0.99 | 1.61 |
| M2 | 0.42 | 1.00 | 1.98 | 0.72 | 1.71 | 3.35 |
| L2 | 0.072 | 0.073 | 0.070 | 0.088 | 0.085 | 0.077 |
| L1 | 0.025 | 0.051 | 0.085 | 0.032 | 0.065 | 0.107 |
| LD1 | 0.25 | 0.31 | 0.40 | 0.41 | 0.50 | 0.67 |
| stage A with LD2 | 0.061 | 0.22 | 0.71 | 0.10 | 0.35 | 1.08 |
| R1 and the cascode gate feed | 0.011 | 0.012 | 0.014 | 0.013 | 0.014 | 0.016 |

M2 is the largest term from 14 GHz up. Its source sees the capacitance of CAS
and, through L1, of DRN1, so its channel noise reaches OUT in proportion to
that capacitance over gm2. M1 comes second, then stage A at 18 GHz, where stage
1 has only 5 dB of gain.

As a rough check of the whole chain, we put the first cuts of lna_gain (twice)
and lna_sf behind the stage, into 150 fF, and swept LD1, LD2 and LD3 together
for the least NF with flat gain. At tt this gave LD1 0.43 nH, LD2 0.98 nH and
LD3 0.17 nH, a gain of 9.1 / 11.5 / 9.1 dB and NF of 6.8 / 6.4 / 8.5 dB at 10,
14 and 18 GHz. Those cells may still change, so this is only an estimate.

## Attempts

Every attempt below is at n = 2 unless stated, with stage A as the load and
the master of the design section scaled to M1.

| attempt | change | M1 current, tt | S11 worst, 11 to 17 GHz, tt | NF at 10 / 14 / 18 GHz, tt | NF at 10 / 14 / 18 GHz, ss_hot | stage gain at 10 / 14 / 18 GHz, tt |
|---|---|---|---|---|---|---|
| 1 | first cut: M1 300 um (16 x 18.75 um, ng=10), M2 600 um, L2 0.65 nH, k 0.75, LD1 0.25 nH | 4.89 mA | -11.1 dB | 6.25 / 8.96 / 11.21 dB | 7.36 / 10.20 / 12.42 dB | -0.3 / 3.1 / -5.3 dB |
| 2 | as 1 with M2 cut to 150 um | 4.59 mA | -12.5 dB | 5.31 / 7.34 / 9.17 dB | 6.42 / 8.61 / 10.44 dB | -3.8 / 0.3 / 4.1 dB |
| 3 | joint sweep: M1 187.5 um, M2 56 um, L2 0.5 nH, k 0.78, LD1 0.48 nH (adopted) | 4.40 mA | -10.6 dB | 3.70 / 5.26 / 7.31 dB | 4.85 / 6.74 / 8.99 dB | 5.0 / 12.2 / 4.9 dB |
| 3a | as 3 with M2 at twice M1 (375 um), L2 0.417 nH and LD1 0.455 nH swept again | 4.4 mA | -10.3 dB (-7.7 dB at 10 GHz) | 3.84 / 5.76 / 8.12 dB | 4.77 / 6.98 / 9.52 dB | 12.2 / 4.7 / -3.3 dB |
| 3b | as 3 with k 0.85, L2 0.472 nH, LD1 0.475 nH | 4.4 mA | -10.5 dB | 3.69 / 5.26 / 7.35 dB | 4.85 / 6.75 / 9.05 dB | 5.0 / 12.1 / 5.0 dB |
| 3c | as 3 with the master at 400 uA, L2 0.57 nH, LD1 0.478 nH | 6.64 mA | -10.3 dB | 3.41 / 5.00 / 6.99 dB | 4.92 / 6.83 / 8.94 dB | 5.7 / 12.9 / 5.7 dB |
| 4 | fallback n = 1.75, k 0.695, L2 0.494 nH, LD1 0.479 nH (physical Ls = L2 - M = 0.30 nH, where the specification's formula gives 0.375 nH) | 4.4 mA | -10.5 dB | 3.66 / 5.20 / 7.22 dB | 4.81 / 6.67 / 8.89 dB | 5.1 / 12.3 / 5.1 dB |

Attempt 4 gains 0.1 dB, so it was not adopted and n stays at 2. With the master
at 285 uA, M1 runs at 5.0 mA and attempt 3 gives 3.56 / 5.08 / 7.08 dB at tt.

## In the retuned chain

The cell itself is unchanged. Its load is now the retuned lna_gain (stage A at
7 mA, with a 3.0 pF coupling capacitor), and LD1 was retuned together with LD2
and LD3 to 0.53 nH. The chain testbench and its results at every corner are in
the gain stages' notes (Chain retune). For this stage the figures are:

| corner | M1 current | M1 VDS | stage gain at 10 / 14 / 18 GHz | S11 worst, 11 to 17 GHz | NF of the chain at 10 / 14 / 18 GHz |
|---|---|---|---|---|---|
| tt | 5.0 mA | 0.36 V | 7.8 / 13.4 / 5.1 dB | -10.5 dB | 4.74 / 5.17 / 7.61 dB |
| ss_hot | 5.0 mA | 0.22 V | 6.3 / 12.2 / 4.1 dB | -10.6 dB | 6.73 / 6.84 / 10.31 dB |
| ss_cold | 5.0 mA | 0.19 V | 7.6 / 13.2 / 4.4 dB | -10.5 dB | 4.43 / 4.75 / 7.46 dB |
| ff_cold | 5.0 mA | 0.50 V | 8.6 / 14.0 / 5.4 dB | -10.7 dB | 3.57 / 3.99 / 5.98 dB |

The VB1 master (w=9.375u ng=5 with 60 ohm in its source) needs 276 uA at tt
for 5.0 mA, 314 uA at ss_hot, 315 uA at ss_cold and 251 uA at ff_cold. With
60 ohm the master stands for 3 ohm of L2 resistance, while L2 at 0.5 nH has
2.2 ohm. Raising M1 to 6 mA gave 0.3 dB less NF at 18 GHz at tt but moved the
worst S11 to -10.0 dB at ss_cold and M1's VDS to 0.16 V, so M1 stays at 5 mA.

## Failures met

- Attempt 1 gave 4 dB of stage gain at best and 11 dB NF at 18 GHz. The 600 um
  cascode put about 500 fF on OUT, so LD1's Rp fell near 230 ohm, and the CAS
  node carried M2's noise straight to OUT. M2 was made narrower than M1.
- A single M1 instance with 160 fingers showed 25 ohm of input resistance and
  lost most of its gm above 10 GHz. The kit's model gives every instance 40 ohm
  of gate resistance (rg in the operating point), so M1 and M2 are split into
  repeated instances (m= on the kit device).
- The first NF runs held the source resistor with `temp=16.85`. ngspice reads
  a resistor's temp here as an offset from 27 C (16.85 gave 317 K at every
  circuit temperature), which made NF read 0.2 to 0.3 dB low. The testbench now
  uses `temp=-10.15`, which measured 290 K at -40, 27 and 85 C.
- M1 runs 12 % low at tt (4.40 mA) and 21 % low at ss_hot (3.96 mA). The
  diode master sits at VDS = VGS (about 0.62 V) while M1 sits at 0.26 to 0.38 V
  under the narrow M2. Not fixed in this cell. The master needs M1's VDS (a
  cascode device biased like M2, for example), which is lna_bias's part.
- ngspice's `sp` analysis needs two ports, so the testbench adds a terminated
  dummy port. In control scripts `log` is the natural logarithm, and `log10`
  must be used for NF.

## Not run

- The whole amplifier with the real bias block, trim and supply. The chain
  was run with ideal masters and an ideal supply only.
- A supply with the bond wire and the macro's decoupling, and stability of the
  cell (mu, ringdown).
- Mismatch, the crossings and extracted layout. With pre_layout=0, M1's Cgd
  reads 96 fF instead of 147 fF, so part of the estimate will return as drawn
  capacitance after extraction.
- The gain stage cell used as load is its first cut, which may still change.
