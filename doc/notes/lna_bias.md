# Bias and comparator design notes

## lna_bias

The bias block has four parts: a VGS/R reference, a 5-bit current DAC, the VB1 master with the replica, and the stage masters that are fed from the replica's PMOS load. Both sheets are drawn by hand in xschem, with the repeated devices as instance arrays. The Makefile netlists lna_bias and lna_cmp with `bus_replacement_char {__}`, so an array element such as `MR[0]` appears as `XMR_0_` and a control script can read it (`@n.xdut.xbias.xmr_0_.nsg13_lv_nmos[ids]`). A bracketed name cannot be read.

### Reference and DAC

The reference is a VGS/R loop with one VGS per branch. MN1 runs in weak inversion with its gate on V, and V is set by MPB's current into RH + RP. MN2 inverts X back onto the PMOS gate line G, so the loop forces V = I·R with I the current in every reference PMOS (8.7 uA at tt). The resistor is 7 um of rhigh and 124 um of rppd (both 1 um wide), mixed so that the master current stays flat over temperature. CX (2.4 pF) with RZ (4.2 kohm) makes X the dominant pole. MS1 to MS3 start the loop, and MS1 is weak and MS3 strong, for the reason given under failures.

The DAC is built from NMOS units (1/6 um) on VN, mirrored from MND (8 units at the reference current). There are 36 fixed units and 1, 2, 4, 8 and 16 switched units, so the DAC current is u·(36 + c), which is base·(0.697 + 0.60·c/31). MCAS cascodes the switch nodes. MPM and MPV1 (3 and 14 units of 20/1 um) fold the DAC current into the VB1 master, 250 uA at the code the search ends on at tt.

### Masters and replica

Every master and the replica is a cascoded copy of its stage. The bottom device is built from the RF device's own unit, the cascode copy has its gate at VDD, and the diode connection is taken from the cascode's drain, so the bottom device sees the RF device's VDS. Where the stage has L2's 2.2 ohm in its source, the copy carries rppd scaled by the width ratio.

| line | bottom device | cascode copy | source resistor | fed from | current at tt |
|---|---|---|---|---|---|
| VB1 | MV1, one M1 unit (9.375 um, ng=5) | MC1[2:0], M2 fingers of 1.875 um (M2 : M1 is 12 : 20) | RV1, 44 ohm | DAC through MPV1 | 243 uA |
| replica | MR[31:0], 32 M1 fingers of 1.875 um (7.8 um2), gate on VB1 | MRC[18:0], M2 fingers | RR, 6.9 ohm | VB1 | 1.57 mA |
| VB2, VB3 | MV2[3:0], 4 M3 units (4 um, ng=2, 2.1 um2) | MC2[5:0], 6 M4 units (M4 : M3 is 44 : 28) | | MPV2, 54 PMOS units | 0.88 mA |
| VB4 | MV4, one M8 unit (25 um, ng=10) | MC4[2:0], 3 M7 units (M7 : M8 is 30 : 9) | | MPV4, 37 PMOS units | 0.61 mA |

The replica's load MPR[95:0] is 96 units of 80/2 um (ng=16) at 16.4 uA, and MPO[5:0] (6 units) mirrors it down to IREP, 100 uA when the replica carries 1.6 mA. MPV2 and MPV4 are further outputs of the same load, so the search trims the gain-stage and follower masters with the replica. A threshold error of the VB1 master is absorbed into the code and stays in stage 1. The two gain stages share one master, and RB3 (no DC current) keeps their bias feeds apart. A change of an RF device count is a change of the matching array count here. The ratios are centred on the stage currents of the RF cells at tt (5.0, 6.3, 6.3 and 5.7 mA), and the search puts 4.90, 6.29, 6.29 and 5.65 mA there (bias report, operating-point search, code 12). One code is about 2 % of IREP, so a stage lands within about 1 % of its centre.

The PMOS units have 5 um fingers. One 40 um finger at the same current needs about 0.15 V more VSG (0.64 against 0.48 V at tt, 0.71 against 0.55 V at ss_cold), and MRC needs the replica's drain within about one NMOS threshold of VDD. With 80/2 um units MRC keeps 76 to 84 mV of VDS - VDSAT at ss_hot and ss_cold.

MPH (one ninth of a reference unit) sources about 1 uA into the IREF net, half an IREP LSB, so the search ends within half an LSB of IREF. The cmp bench prints the LSB from the bias block itself (1.87 uA at tt, 1.59 uA at ss_hot).

### Trim budget

The mismatch terms below are computed from the kit's sigma (3.9 mV·um NMOS, 2.2 mV·um PMOS, 2 nm of L per instance) and gm/ID from an operating point (9.3 for M1, 5.8 for M3, 11.5 for M8, about 15 for the PMOS load). They are estimates, not a mismatch run.

| error in IDD after trim, 3 sigma | budget | as built (computed) |
|---|---|---|
| replica against M1 (7.8 um2, 32 instances, on 5 mA) | 0.9 % | 0.84 % |
| stage masters against the stage devices | 2.0 % | 3.5 % |
| PMOS outputs of the replica's load | 0.5 % | 0.5 % |
| comparator offset | 1.2 % | 1.2 % (design unchanged) |

The stage masters miss their share. The shared gain-stage master is 4 M3 units (2.1 um2, about 2.0 % sigma on 12.6 mA), and every further unit costs 0.22 mA at M3's density of 56 uA/um. Its share of the 2.0 % would need about 12 units, which the power budget cannot pay. The follower master is one M8 unit (about 2.6 % sigma on 5.7 mA).

The bias block draws 3.50 mA at tt (bias report, `bias_block_ma`), against the plan's 2.5 mA. Most of the difference is the replica. A replica of 32 fingers of 1.25 um (5.2 um2, 1.05 mA) tracked M1 only to within 1.08 to 1.18 of the width ratio over the four corners, because the narrower finger has another threshold. With M1's own finger the ratio stays within 1.003 to 1.031.

### Headroom

The bias report in the sp bench prints VDS - VDSAT of the replica, every master and every mirror, at the corner's supply and again at 1.32 V (suffix `_1v32`). The bottom devices MV1, MV2 and MR copy M1 and M3, so they show the RF devices' own headroom. With the retuned RF cells every device of the block keeps 52 mV or more at ss_hot and ss_cold (MV2 at ss_cold is the least). The cascode copies MC1, MC2 and MC4 leave saturation above about 1.15 to 1.3 V (MC4 is at -66 mV at tt, 1.2 V), as expected for a copy whose drain sits at the bottom device's VGS.

## lna_cmp

IREF enters the diode MRA (24/4 um), and MRB sinks the same current from the IREP net, which is the comparison node. The node is reset to IREF's own diode level, the trip level, through MTN and MTP. The StrongARM latch compares the node with the IREF diode on the rising clock edge, and a NAND SR latch holds CMP until the next one. OUTN and OUTP reach the SR latch through two small inverters each (SETN and CLRN), so that both latch outputs see the same load whatever state the SR latch holds. The latch's reference input (TRIP) is fed from the IREF diode through RK (60 kohm) with CK (74 fF), so that it takes the same kickback as the comparison node. CMP is high when IREP exceeds IREF. An operating-point search reads the sign of v(IREP) - v(IREF) with the clock low, when the node is free.

### Timing

The search changes a bit on the falling clock edge, and the DAC, the VB1 master and the replica then need about 190 ns to settle within 0.1 % at tt. The reset of the comparison node therefore starts at the falling edge and is released a fixed delay later. RC is charged to VDD by MPRC while the clock is high and run down by MNRC, which draws about 1 uA from the IREF diode, into CD (16 x 16 um). DL to DL3 square the ramp, and the NOR of the buffered clock and DB drives the switch. The delay follows the bench reference and a MIM cap, not a resistor's corner.

| corner | reset after the falling edge |
|---|---|
| tt | 286 ns |
| ss_cold | 346 ns |
| ff_cold | 274 ns |
| ss_hot | 292 ns |

These delays are from a scratch run of lna_cmp alone with CD at 17 x 17 um (schematic). CD is now 16 x 16 um, which should shorten them by about 11 %, to about 255 ns at tt; the ss_hot trim run shows the release 231 ns after the falling edge. The search clock is 2 MHz with a 100 ns high phase, so about 90 ns or more are left for integration at ss_cold.

MTN and MTP are matched (8/0.13 um each), so that their channel charges cancel, and MTND and MTPD are half-size dummies on the node, driven by the opposite phase. RSTB and RST come from two inverters after the NOR. The first build's switch (8 and 16 um) lifted the node by 56 mV on release.

## Results

Figures from the schematic, code set by the search, no mismatch unless stated. Commands: `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`.

| corner | code (transient, op) | idd_err_pct | power_mw | settle_us, 1 us and 100 us ramps | dropout_v | least VDS - VDSAT in the block |
|---|---|---|---|---|---|---|
| tt | 12, 12 | 0.00 | 31.97 | 0.15, 3.24 | 0.834 | cascode copies below VDSAT (R28) |
| ss_hot | 16, 16 | -0.01 | 28.77 | 0.37, 5.00 (limit 5) | 0.889 | 65 mV (MV2) |
| ss_cold | 19, 19 | -0.17 | 28.72 | 0.25, 5.99 (limit 5) | 0.818 | 54 mV (MR, MV2) |
| ff_cold | 7, 7 | +1.08 | 35.54 | 0.04, 4.85 | 0.768 | cascode copies below VDSAT (R28) |

The headroom column comes from the bias report (benches/bias_report.inc) run after the same operating-point search in a scratch copy of the sp bench without its S-parameter part. The typical current typed into the trim bench is the tt figure above (26.639 mA), and the row idd_typical_current holds it within 0.5 %.

The comparator is judged by two benches. The cmp bench holds lna_cmp alone on a behavioural IREP that ramps from 99.5 to 100.5 uA over ten cycles and prints offset_pct, so that the mismatch row (30 runs of cmp) stays short. The cmp_bias bench measures the LSB on lna_bias from two operating points, runs the six quarter-LSB step cases on one comparator and, in the same transient, lets lna_bias step its code into a second comparator. Both read CMP 50 ns after the first decision on the new level.

| corner | lsb_ua | offset_pct | cmp_step_errors | cmp_bias_step_errors | search code of the bias case | cmp run | cmp_bias run |
|---|---|---|---|---|---|---|---|
| tt | 1.957 | 0.065 | 0 | 0 | 13 | 12 s | 145 s |
| ss_hot | 1.810 | 0.065 | 0 | 0 | 17 | 13 s | 130 s |
| ss_cold | 1.733 | 0.065 | 0 | 0 | 19 | 15 s | 146 s |
| ff_cold | 2.113 | 0.065 | 0 | 0 | 7 | 14 s | 151 s |

These are schematic figures from `signoff sim signoff/lna.toml cmp --corner CORNER --samples 0` and the same command for cmp_bias, two runs at a time. The ramp moves 0.1 % a cycle, so offset_pct is read to that step. With the ramp turned round (100.5 down to 99.5 uA, scratch copy of the cmp deck at tt) CMP falls at +0.035 %, so the comparator no longer leans on its last decision.

The trim bench with mismatch at tt (`signoff sim signoff/lna.toml trim --corner tt --samples 30 -j 2`, schematic) gave idd_err_pct from -2.84 % (sample 15) to +3.81 % (sample 18) in 29 samples, with the transient and operating-point codes at most one step apart. Sample 29 stopped with a time step too small 251 ns after a falling edge, at the reset release, so the mismatch rows read as not measured. The other corners were not run with mismatch.

The trim bench at ss_cold with the buffered latch (`signoff sim signoff/lna.toml trim --corner ss_cold --samples 8 -j 2`, schematic, 435 s) ended in 8 of 9 runs, with idd_err_pct from -3.64 % (sample 7) to +0.32 % (sample 2) and the transient and operating-point codes equal in every run that ended. Sample 6 stopped during power-up (see open points). One nominal trim run at tt takes 81.6 s with the buffered latch and 79.0 s without it (scratch copies of the signoff deck run side by side), with the same code (12) and idd_err_pct.

### Open points

- The startup row misses at ss_hot (5.00 us) and ss_cold (5.99 us) on the 100 us ramp. The stage currents settle in 3.5 to 4.0 us there, but the feed of the gain-stage master follows the supply by about 50 %/V while the supply is between 0.97 and 1.04 V, because the replica's cascode copy loses its headroom on the way up and MPV2 follows its own VDS (VDD - VB2). Recorded attempts: L = 1 to 2 um in the replica load (tt 5.34 to 4.67 us), and units of 160/2 um in place of 80/2 um (ss_cold 6.29 to 6.13 us, ss_hot 5.52 to 5.18 us, but the tt search then ended one code from the operating-point search at ss_hot), which we did not keep.
- Mismatch sample 29 at tt once stopped 251 ns after a falling edge, at the reset release. A scratch copy of the trim deck with the kit's mismatch models and seed 29 ran to 6 us with the comparator before the buffers, so that stop was not reproduced. At the release RST rises 27 mV above VDD and the node takes +22 mV and then -10 mV (ss_cold sample 7), because RST follows RSTB by about 0.2 ns through a 1/0.5 um inverter loaded with 12 um of switch gate. It has not stopped a run since, and is not changed.
- One tt trim run takes about 56 s, above the 40 s we aimed for. The time step is limited to 2 ns because 5 ns and 3 ns stopped at the reset release at ss_hot (`timestep too small` 231 ns after a falling edge).
- With the buffered latch, ss_cold sample 7 of the trim bench ends (code 19, one step from the operating-point search at most), but sample 6 now stops at 0.67 us, during the power-up ramp and before the clock starts, at node bond. This is the same Sparse pivoting trouble as in the comparator bench, moved by the changed matrix. The trim bench needs the same pivot threshold (pivrel=1e-6) as cmp_bias. A scratch copy of sample 6's deck with that option ran to the end in 59 s, with code 19 from both searches and idd_err_pct -2.37 %.
- The bias block draws 3.5 mA instead of 2.5 mA, and the stage masters exceed their share of the trim budget (3.5 % against 2.0 %, computed).

## Failures met

- The DAC units first sat with their drains at VDD minus a switch VGS, so the master moved 1.8 % per 100 mV of supply and the 2 % dropout at ss_cold was near 1.0 V. We added the cascode MCAS with its gate from MCD, which holds the unit VDS near 0.30 V.
- The first latch had 8/0.5 um input devices. Their kickback moved the high-impedance comparison node by more than the integrated signal, and every decision read the wrong sign. Small 1/0.13 um inputs fixed it, at the cost of about 11 mV sigma of latch offset. RK and CK on the reference input cut the remaining systematic offset from 0.265 % to 0.165 %.
- The reference loop oscillated with a period of a few microseconds. MPA's gate on G closes a fast positive loop through X, while the negative loop through V is slower. CX on X with RZ in series gave 57 degrees of phase margin or more.
- With the first resistor mix (10 um rhigh, 108 um rppd) the master drifted 0.046 %/K below 27 C. We moved to 7 um and 124 um.
- After the first masters were aligned with the RF cells, the whole macro oscillated at ss_cold from power-up, with a period of 18 ns, because MS3 sensed V in weak inversion and let MS1 kick G again. MS3 is now strong (10/0.13 um) and MS1 weak (0.5/4 um).
- The replica's cascode copy sat 74 to 97 mV below VDSAT at ss_hot and ss_cold with a load of single-finger 40/1 um PMOS units, whose VSG (0.71 V at ss_cold) pulled the replica's drain too low. The same unit with 10 um fingers needs 0.55 V. The corner spread of M1 against the replica fell from 9 % to 3 % with it.
- The 100 us ramp of the startup bench, judged on the master feeds, settled 5.3 us after 90 % at tt, because the 20/1 um PMOS outputs follow their own VDS (VDD - VB2) by 36 %/V. At 40/2 um it is 4.7 us, and MRC kept its headroom because the density fell with the length.
- A trim step kicks VN through the DAC units' drain capacitance (8 mV for bit 3) and VN recovers with about 60 ns, so the VB1 master overshoots by 12 % and settles within 0.1 % only after about 190 ns. The reset delay is sized for that. Current steering in the DAC would remove the kick, and is not built.
- In the cmp bench, `let sign = v(a) > v(b)` wrote a file named after v(b), because `>` redirects. The comparison is written `gt`. A negative LSB from the same run turned the quarter-LSB cases round and read as four step errors.
- The cmp bench stopped with a time step too small at a rising clock edge at ss_cold while the clock came from a bare PULSE. The clock now passes 1 kohm and 1 pF, as in the trim bench. The time step is limited to 0.5 ns, because 2 ns stalled at tt.
- The cmp bench with the bias-driven cases ran past the 30-minute time-out at tt, ss_hot and ss_cold. ngspice's resource report on a scratch copy showed where the time went. With lna_bias in the circuit, Sparse 1.3 spent 21 s of 25 s in factoring, and the first steps failed at node vdd when the step was 1 ns. A 0.4 us stretch in which nothing moved took 43 s. The default pivot threshold (pivrel 1e-3) forces a pivot order with heavy fill-in. We split the bench: cmp keeps lna_cmp alone (12 to 15 s a corner), and cmp_bias sets pivrel=1e-6, which ran the operating points and 1 us of the transient in 21 s against 60 s, and steps at 2 ns at most over 10 us (130 to 151 s a corner). KLU took the same 0.4 us in 3.8 s, but it found the zero-bias matrix singular (internal source node of MRC) and the first operating point of the bench failed, so we did not keep it.
- After the split, cmp_bias at tt read case 2 (code 31 down to 13) as IREP above IREF. At code 13 the comparison node settles 9 mV below the trip level, and the latch still set CMP. The NAND SR latch was the cause. While Q is high, MBN1's source is held at ground by MBN2, so OUTP carried more gate capacitance than OUTN and the StrongARM leaned towards the state the SR latch already held. The cmp bench showed the same hysteresis as an offset of +0.165 % on a rising ramp against -0.065 % on a falling one (scratch copy at tt). Two inverters on each output (SETN, CLRN) fixed it, with +0.065 % and +0.035 %, and case 2 now reads right at every corner.
- Trim mismatch sample 7 at ss_cold stopped at 4.0173 us with a time step of 2.5e-21 s. In a scratch copy of its deck with the comparator's nodes saved, the stop came 17 ns after the rising edge at 4.0 us, not at the reset release (3.912 us). The SR latch was flipping on a slowly falling OUTP, because at ss_cold the latch inputs sit at 0.41 and 0.51 V, close to threshold, and the StrongARM took about 17 ns to resolve 100 mV. The slow output drove the NAND gates directly, so the two regenerative loops were coupled through the NAND's gate capacitance. With the buffered outputs the same deck runs to 6 us.
