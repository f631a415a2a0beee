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
| M2 | 6 instances of w=9.375u l=0.13u ng=5 (56.25 um), rfmode=1 | narrow, see below |
| R1, gate bias feed | rppd w=0.5u l=10u, 5.3 kohm, VB1 to RFIN | no DC current |
| C1, cascode gate decoupling | cap_cmim 36 um x 36 um, 1.9 pF, CG to VSS | holds CG at AC ground on the cell |
| R2, cascode gate feed | rppd w=2u l=1u, 160 ohm, VDD to CG | keeps the bond wire out of CG |
| wire estimates | 10 fF at RFIN and OUT, 5 fF at DRN1 and CAS | |
| T1 | xfmr_q10 l1=0.125n l2=0.5n k=0.78 (n = 2) | match at 11 to 17 GHz |
| LD1 | ind_q10 l=0.53n, undamped (0.48n with stage A alone) | retuned with the whole chain, see below |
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

## Passive models

ind_q10 puts R = w0·L/20 in series and R = 20·w0·L across the winding, with w0
at 14 GHz. xfmr_q10 splits the loss of each winding the same way and couples
the two with K. L2 at 0.5 nH has 2.2 ohm of DC resistance.

| frequency (GHz) | 10 | 12 | 14 | 16 | 18 |
|---|---|---|---|---|---|
| Q, ind_q10 and each xfmr_q10 winding with k = 0 | 9.44 | 9.87 | 9.99 | 9.90 | 9.68 |
| Q, one T1 winding with the other open, k = 0.78 | 7.83 | 7.84 | 7.65 | 7.36 | 7.02 |

Note that Q falls slightly below 9.5 at 10 GHz. With coupling, the shunt loss of
the open winding is reflected into the driven one, so a winding of T1 measured
alone reads Q of 7 to 7.8. The mutual inductance measured 0.193 nH against
k·sqrt(L1·L2) = 0.195 nH.

## Results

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
