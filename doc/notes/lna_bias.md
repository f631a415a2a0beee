# Bias and comparator design notes

## lna_bias

The reference is a VGS/R loop with one VGS per branch. MN1 runs in weak inversion with its gate on V, and V is set by MPB's current into RH + RP. MN2 inverts X back onto the PMOS gate line G, so the loop forces V = I·R with I the current in every reference PMOS (8.7 uA at tt). The resistor is 7 um of rhigh and 124 um of rppd (both 1 um wide). The mix is set so that the master current, not the reference alone, stays flat over temperature, because the DAC and mirror chain add a small positive drift of their own. CX (2.4 pF) in series with RZ (4.2 kohm) makes X the dominant pole and adds a zero near the unity-gain frequency. MS1 to MS3 start the loop: MS2 pulls SU high while V is low, MS1 then pulls G down, and MS3 clamps SU once V comes up. MS1 is weak (0.5/4 um) and MS3 strong (10/0.13 um), see the failures below.

The DAC is built from NMOS units (1/6 um) mirrored from MND (8 units at the reference current). There are 36 fixed units and 1, 2, 4, 8 and 16 switched units, each behind an NMOS switch driven by TRIMk, so the master is u·(36 + c). That is base·(0.697 + 0.60·c/31), and the fixed part is 0.4 % short of 0.70 because we kept whole units. MCAS cascodes the switch nodes (gate from MCD), which keeps the unit VDS off VDD. The summed current goes into MPM, the common trimmed master, and MPV1 to MPV4 copy it into the stage masters.

Each stage master is a 1/20 copy of the stage device it biases, with the same L and finger width. The master currents are not exactly 1/20 of the stage currents, because every stage device sits at a lower VDS than its diode-connected master. The copies of MPM were set from the currents that gave the nominal stage currents in the whole chain at tt.

| line | master device | copies of MPM, current at nominal base | stage device it copies |
|---|---|---|---|
| VB1 | sg13_lv_nmos rfmode=1, w=9.375u l=0.13u ng=5, 45 ohm rppd in the source (20 x L2's 2.2 ohm) | 11, 275 uA | M1, 20 x 9.375 um, 5 mA |
| VB2 | w=4u l=0.13u ng=2 | 16, 400 uA | stage A's M3, 20 x 4 um, 7 mA |
| VB3 | w=4u l=0.13u ng=2 | 16, 400 uA | stage B's M3, 20 x 4 um, 7 mA |
| VB4 | w=17.5u l=0.13u ng=7 | 10, 250 uA | M8, 14 x 25 um, 5 mA |

The replica is 35 separate instances of w=3.75u l=0.13u ng=2 at VB1, M1's finger width and current density, each with its own 120 ohm of rppd (50 x 2.2 ohm). That is 131 um and 17 um2 at 3.5 mA. MPR (35 units of 25/1 um) and MPO (one unit) mirror it down 35:1 to IREP, so IREP is 100 uA when the replica carries its nominal current. 17 um2 at M1's density costs 3.5 mA, which is the largest overhead of the macro.

The search clears a trial bit when IREP exceeds IREF, so it would always stop up to one LSB low. MPH (one reference PMOS unit, I/9) sources about 0.96 uA into the IREF net, which is half an IREP LSB (IREP = 2·u·(36 + c), so an LSB is 2u). The search therefore ends within half an LSB of IREF.

At code 16 the base sits 8 % above nominal at tt. This centres the corner spread of IREP (-13.5 % at ss_cold, +27 % at ff_cold) in the DAC's -23 % to +43 % window.

## lna_cmp

IREF enters the diode MRA (24/4 um), and MRB sinks the same current from the IREP net, which is the comparison node. The node is reset to IREF's own diode voltage, which is the trip level, through the switch MTN/MTP (8/0.13 and 16/0.13 um). The reset pulse is a NOR of the buffered clock and a copy delayed by RD and CD (about 25 ns), so it starts at the falling edge. The StrongARM latch compares the node with the IREF diode on the rising edge, and a NAND SR latch holds CMP until the next one. The latch's reference input (TRIP) is fed from the IREF diode through RK (60 kohm) with CK (74 fF) to ground, so it sees about the same source impedance as the comparison node and takes the same kickback. CMP is high when IREP exceeds IREF. With CLK held low the reset is off and the node moves away from the trip level by the current difference times about 60 kohm, which reaches a rail only for differences of several uA. An operating-point search should read the sign of v(IREP) - v(IREF).

## Results of the first cut

These figures are from the first cut, before the masters, the replica, the start-up and the reset switch were changed as described above and below. They are from the schematic at code 16 without mismatch, unless stated. The current figures of the macro are in the README and signoff/pending.

| corner | IREP | lna_bias supply | dropout (2 %) | settle_us, 1 us ramp | settle_us, 100 us ramp | offset_pct | cmp_step_errors |
|---|---|---|---|---|---|---|---|
| tt | 107.9 uA | 3.98 mA | 0.92 V | 0 | 0.02 | 0.165 | 0 |
| ss_cold | 86.5 uA | 3.37 mA | 0.89 V | 0.18 | 2.65 | 0.015 | 0 |
| ff_cold | 126.8 uA | 4.51 mA | 0.84 V | 0 | 0 | 0.165 | 0 |
| ss_hot | 91.3 uA | 3.52 mA | 0.97 V | 0.18 | 3.26 | 0.215 | 0 |

At tt the master current is 38.8, 55.7 and 71.4 uA at codes 0, 16 and 31, and IREP is 79.1, 107.9 and 133.9 uA. Over -40 to 27 to 85 C the master at tt moves by -1.1 % and -1.1 % (0.016 and 0.018 %/K). At ss it is 0.030 %/K on the cold side, and at ff 0.040 %/K on the hot side. The reference loop has 37 dB of DC gain and a phase margin of 77 degrees at tt, 57 at ss_cold and 61 at ff_cold (loop broken at MN2's gate in a scratch copy). Supply current after trim falls with IREP, to about 3.7 mA at tt. That is above the 3.5 mA plan, mostly because the replica carries 2.25 mA.

An operating-point search in a scratch deck (lna_bias and lna_cmp together, CLK low, one trial bit at a time read from the sign of v(IREP) - v(IREF)) ended at code 12 at tt, 25 at ss_cold, 3 at ff_cold and 22 at ss_hot. IREP then sat 0.82, 0.48, 0.07 and 0.40 uA above the current in the IREF pin, which is 0.39 LSB or less, so the half-LSB current centres the result as intended.

A mismatch run of three samples at tt gave offset_pct from 0.42 to 0.67 %, and one or two of the quarter-LSB step cases then read wrong, because the offset is larger than a quarter LSB (0.48 uA). The three samples all moved the same way, which we have not explained yet. In a DC analysis with CLK low, v(IREP) - v(IREF) is 29 mV for a quarter LSB, 121 mV for one LSB and 0.53 V for 10 %. The sign is always right, but the node reaches a rail only for large differences.

## Failures met

- The DAC units first sat with their drains at VDD minus a switch VGS, so the master moved 1.8 % per 100 mV of supply and the 2 % dropout at ss_cold was near 1.0 V. We added the cascode MCAS with its gate from MCD, which holds the unit VDS near 0.30 V (VN is 0.40 V).
- The replica at code 16 read 25 % low at ss_cold because its VDS falls to 0.42 V there. This is real for M1 as well, so we moved the base 8 % up at tt instead of changing the replica.
- The first latch had 8/0.5 um input devices. Their kickback moved the high-impedance comparison node by more than the integrated signal, and every decision read the wrong sign. Small 1/0.13 um inputs fixed it, at the cost of about 11 mV sigma of latch offset. The remaining kickback still left a systematic offset of 0.265 % at tt, which RK and CK on the reference input cut to 0.165 %. Longer IREF mirror devices (16/6 um) raised the DC gain of the node but also the offset, so we kept 24/4 um.
- The reference loop oscillated with a period of a few microseconds, and the 1 us ramp never settled (11 us at tt). MPA's gate on G closes a fast positive loop through X, while the negative loop through V is slower. A Miller capacitor across MN1 made it worse. We removed it and put 2.4 pF (CX) on X, which left 28 degrees of phase margin at ss_cold and ff_cold. RZ in series with CX brought that to 57 degrees.
- With the first resistor mix (10 um rhigh, 108 um rppd) the reference was flat but the master drifted 0.046 %/K below 27 C. We moved to 7 um and 124 um.
- The first startup bench watched the stage currents with their drains on the ramping supply, so it measured the stage devices' own VDS dependence. The stage drains now sit on a steady bench supply.
- To drive the comparison node to a rail in a DC analysis, we tried a 4 uA five-transistor transconductor on the node in positive feedback. It moved the node only by about 0.2 V either way, because its tail current limits the push, and the VDS imbalance of its input pair added an offset of about -0.3 %. We removed it. A cascoded IREF mirror and a cascode on the IREP input would raise the node's DC gain, but need a bias that lna_cmp does not have yet.
- After the masters were aligned with the RF cells, the whole macro oscillated at ss_cold from power-up onwards, with a period of 18 ns: G swung from 0.31 to 0.51 V and SU from 0 to 0.67 V. The trim search then read noise and ran to code 31, and the main transient stopped with a time step too small. MS3 sensed V in weak inversion, so a dip of V let SU rise and MS1 kick G again, and the loop overshot into its off state. A DC start at the full supply did not show it, only a ramp. We made MS3 strong (10/0.13 um, from 1/0.5 um) and MS1 weak (0.5/4 um, from 1/0.5 um). The 1 us ramp then settles at every corner and the start-up branch stays off.
- At ss_cold the reset switch (2/0.13 and 4/0.13 um) could not pull the comparison node back from a rail to the trip level within the 10 to 20 ns pulse, so every integration started 50 to 100 mV low and read "below". The switch is now 8/0.13 and 16/0.13 um and the pulse about 25 ns (CD 13 x 13 um).
- With the stage drains on a steady supply the startup bench did not see the real loads. It now runs the whole upper level through the bond wire, judges the bias lines and the VB1 master's current (across its source resistor), and prints the stage currents' own settling apart, because on the 100 us ramp the cascode stages follow their headroom until the supply is within about 2 % of its final value (7 to 8.5 us after 90 %).
