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
| VB1 | MV1, one M1 unit (9.375 um, ng=5) | MC1 (m=3), M2 fingers of 1.875 um (M2 : M1 is 12 : 20) | RV1, 44 ohm | DAC through MPV1 | 246 uA |
| replica | MR[31:0], 32 M1 fingers of 1.875 um (7.8 um2), gate on VB1 | MRC (m=19), M2 fingers | RR, 6.9 ohm | VB1 | 1.58 mA |
| VB2, VB3 | MV2[3:0], 4 M3 units (4 um, ng=2, 2.1 um2) | MC2 (m=6), 6 M4 units (M4 : M3 is 44 : 28) | | MPV2, 56 PMOS units | 0.93 mA |
| VB4 | MV4, one M8 unit (25 um, ng=10) | MC4 (m=3), 3 M7 units (M7 : M8 is 30 : 9) | | MPV4, 40 PMOS units | 0.67 mA |

The replica's load MPR is 93 units of 80/2 um (ng=16) at 17 uA, and MPO (6 units) mirrors it down to IREP, 100 uA when the replica carries 1.58 mA. MPV2 and MPV4 are further outputs of the same load, so the search trims the gain-stage and follower masters with the replica. A threshold error of the VB1 master is absorbed into the code and stays in stage 1. The two gain stages share one master, and RB3 (no DC current) keeps their bias feeds apart. A change of an RF device count is a change of the matching array count here. The ratios are centred on the stage currents of the RF cells at tt (5.0, 6.7, 6.7 and 6.2 mA), and the search puts 5.00, 6.62, 6.62 and 6.17 mA there (bias report at tt, operating-point search, code 13). One code is about 2 % of IREP, so a stage lands within about 1 % of its centre.

The PMOS units have 5 um fingers. One 40 um finger at the same current needs about 0.15 V more VSG (0.64 against 0.48 V at tt, 0.71 against 0.55 V at ss_cold), and MRC needs the replica's drain within about one NMOS threshold of VDD. With 80/2 um units MRC keeps 76 to 84 mV of VDS - VDSAT at ss_hot and ss_cold.

The bottom devices of the replica, MR and MV2 are instance arrays, so that each finger draws its own L and the draw averages, as it does in the RF cells. The cascode copies and the PMOS load are single devices with m. The PDK scales their threshold mismatch with the area, their 2 nm of L is small against L = 2 um in the load, and a cascode copy's error barely moves its stack's current. Every instance adds some 14 internal nodes of the PSP model to the transient. One device in place of the 96 load instances took a trim run at tt from 101 to 67 s, and the cascode copies and MPO as single devices took it to 42 s.

#### PMOS cascodes

The DAC fold (MPM into MPV1) and the outputs of the replica load (MPO, MPV2, MPV4) have PMOS cascodes on one common gate, GC. A cascode holds the VSD of its bottom device whatever the output's drain does, so a feed no longer follows the supply while VB1 and VB2 come up with it. Without them the gain-stage feed moved by about 50 %/V between 0.97 and 1.04 V at ss_cold and the startup row missed (see Failures met).

| cascode | on | units | role |
|---|---|---|---|
| MPMC | MPM, the DAC side of the fold | 3 of 80/0.5 um (ng=8) | diode taken from its drain, SUM |
| MPV1C | MPV1 | 14 of 80/0.5 um | feeds the VB1 master |
| MPOC | MPO | 6 of 160/0.5 um (ng=32) | feeds IREP, the comparison node |
| MPV2C | MPV2 | 56 of 160/0.5 um | feeds the gain-stage master |
| MPV4C | MPV4 | 40 of 160/0.5 um | feeds the follower master |

MPG (48/2 um) sets GC about 0.6 V below VDD and MUG (64 DAC units, 70 uA at tt) sinks its current. The sink is that strong because GC carries the gates of every cascode and must come down within a microsecond on a fast ramp. The load cascodes are wide for a low VDSAT, because MPV2C works between VB2 and MPV2's drain.

MPR itself has no cascode and stays a plain diode. The DAC side has its diode taken from the cascode drain (MPMC), and we first built the load the same way, with MPRC on MPR. That put MPR and the gates of the load outputs, the largest capacitance of the block, inside a loop through a wide cascode in weak inversion, and ngspice then needed 4 to 20 Newton iterations a time point instead of about 3, so a trim run at tt took more than 30 minutes. Without MPRC, MPR sits at its own VSG while MPO, MPV2 and MPV4 sit at the lower VSD that GC sets. The three outputs share that VSD, so their ratios to each other hold, and the search, which trims IREP, absorbs the offset between the diode and its outputs. What is left is an offset of the replica against IREP, about 3 %, which MPR absorbs with 93 units in place of 96. Without that the search put every stage 3 to 4 % above its centre and IDD at 29.26 mA at tt.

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

The bias block draws 3.70 mA at tt (bias report, `bias_block_ma`), against the plan's 2.5 mA. Most of the difference is the replica. A replica of 32 fingers of 1.25 um (5.2 um2, 1.05 mA) tracked M1 only to within 1.08 to 1.18 of the width ratio over the four corners, because the narrower finger has another threshold. With M1's own finger the ratio stays within 1.003 to 1.031.

### Headroom

The bias report in the sp bench prints VDS - VDSAT of the replica, every master, every mirror and every cascode, at the corner's supply and again at 1.32 V (suffix `_1v32`). The bottom devices MV1, MV2 and MR copy M1 and M3, so they show the RF devices' own headroom. The cascode copies MC1, MC2 and MC4 leave saturation above about 1.15 to 1.3 V (MC1 is at -83 mV and MC4 at -101 mV at ss_hot and 1.32 V), as expected for a copy whose drain sits at the bottom device's VGS.

Figures at 1.08 V after the operating-point search, schematic bias with the extracted RF cells, from `signoff sim signoff/lna.toml sp --corner ss_hot --samples 0` and the same at ss_cold (mV):

| device | ss_hot | ss_cold | device | ss_hot | ss_cold |
|---|---|---|---|---|---|
| MR | 70 | 52 | MPM | 59 | 48 |
| MRC | 82 | 88 | MPV1 | 58 | 46 |
| MV1 | 76 | 63 | MPO | 95 | 75 |
| MC1 | 136 | 255 | MPV2 | 82 | 71 |
| MV2 | 56 | 43 | MPV4 | 93 | 74 |
| MC2 | 219 | 323 | MPMC | 97 | 253 |
| MV4 | 92 | 85 | MPV1C | 28 | 70 |
| MC4 | 113 | 226 | MPOC | 249 | 326 |
| MPR | 283 | 385 | MPV2C | -81 | -21 |
| MUF | 116 | 68 | MPV4C | 23 | 76 |
| MCAS | 79 | 195 | MPG | 376 | 450 |
| MRA | 216 | 288 | MUG | 197 | 258 |
| MRB | 112 | 246 | | | |

Seven entries miss the 50 mV target. The PMOS feeds are the hard part. MPV2 and MPV2C share VDD - VB2, and at ss_hot their two margins add up to 1 mV, so no choice of GC gives both 50 mV there. MPV1 with MPV1C under VB1 has 86 mV in all, also short of 100 mV. MPV4 with MPV4C has 116 mV, which would be enough for both only with a cascode gate of their own. Moving the common GC only trades each bottom device against its cascode. What would make room is a lower VB2 at ss_hot (a lower current density in M3, which the gain-stage master copies) or lower-VDSAT PMOS in both places. At ss_cold MV2 (43 mV) and the DAC fold (MPM 48, MPV1 46 mV) are also short. MV2 copies M3, whose own probe in the sp bench reads 56 mV at ss_cold.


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

Figures with the cascoded mirrors, bias and comparator as schematics and the RF cells extracted, code set by the search, no mismatch. Commands: `signoff sim signoff/lna.toml trim --corner CORNER --samples 0` and the same with `startup`.

| corner | code (transient, op) | idd_err_pct | idd_untrimmed_err_pct | power_mw | settle_us, 1 us and 100 us ramps | stage_settle_us, 1 us and 100 us | dropout_v |
|---|---|---|---|---|---|---|---|
| tt | 13, 13 | 0.00 | +5.53 | 33.80 | 0.30, 0 | 0.60, 0 | 0.835 |
| ss_hot | 15, 15 | -1.04 | -2.04 | 30.10 | 0.55, 3.23 | 0.94, 1.72 | 0.889 |
| ss_cold | 18, 18 | +0.07 | -6.19 | 30.44 | 0.32, 2.56 | 1.01, 0.54 | 0.819 |
| ff_cold | 9, 9 | +0.01 | +13.99 | 37.18 | 0.07, 0 | 0.40, 0 | 0.769 |

A zero settling time means that every current was within 2 % before the supply reached 90 %. The typical current in the trim bench is the tt figure (28.165 mA), and the row idd_typical_current holds it within 0.5 %. Power is a row at tt only. One trim run at tt took 40 s of ngspice on one thread with the machine otherwise quiet (43 s for the whole `signoff sim` command), and up to 52 s while other runs shared the cores. The transient ends at 5.5 us, 0.1 us after the current window closes, because the search always ends at 4.60 us.

The bias report (`signoff sim signoff/lna.toml sp --corner CORNER --samples 0`) puts these currents in the stages:

| corner | code | stage 1 | stage A | stage B | follower | replica | bias block |
|---|---|---|---|---|---|---|---|
| tt | 13 | 5.00 mA | 6.62 mA | 6.62 mA | 6.17 mA | 1.58 mA | 3.70 mA |
| ss_hot | 15 | 4.98 mA | 6.55 mA | 6.55 mA | 6.09 mA | 1.56 mA | 3.66 mA |
| ss_cold | 18 | 5.14 mA | 6.58 mA | 6.58 mA | 6.09 mA | 1.61 mA | 3.73 mA |

The same sp runs give a least gain of 13.46 dB at ss_hot (13.96 dB with every stage 3 % higher, before MPR went to 93 units) and 17.25 dB at ss_cold.

The trim bench with eight mismatch samples at ss_cold (`signoff sim signoff/lna.toml trim --corner ss_cold --samples 8 -j 2`) gave these figures. Six runs ended, within -0.90 % and +2.68 %, with both searches on the same code. Samples 2 and 4 stopped with a time step too small (see Failures met), so idd_trim_mismatch and trim_codes_agree read as not measured.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| idd_err_pct | -0.90 | stopped | +2.68 | stopped | -0.24 | -0.30 | -0.35 | +0.99 |
| code (transient, op) | 21, 21 | none, 19 | 15, 15 | none, 19 | 19, 19 | 16, 16 | 18, 18 | 15, 15 |

The long mismatch run (`make mismatch`, 300 samples each at tt, ss_hot and ff_cold, at commit fe6e6fa, doc/runs "Trim over 300 mismatch samples") gave figures in 897 of 900 runs. After trim the supply current sat within -4.24 to +4.65 % at tt (sigma 1.46 %), -4.10 to +3.03 % at ss_hot (1.24 %) and -4.68 to +5.21 % at ff_cold (1.70 %), against -5.98 to +14.71 %, -11.81 to +5.49 % and +0.94 to +24.21 % before it. Both searches ended within one step in every run that ended. Three runs stopped with a time step too small, two at ff_cold near 0.4 us on the supply ramp and one at tt after the search.

Before MPR went to 93 units the same run gave seven results within -2.82 % and +2.32 % (codes at most one step apart), and sample 2 stopped in the same way.

Before the cascodes the startup row gave 5.00 us at ss_hot and 5.99 us at ss_cold on the 100 us ramp (6.07 us at ss_cold after the retune on the extracted core), and a trim run at tt took 60 to 80 s with the drawn core (Run times).

The comparator is judged by two benches. The cmp bench holds lna_cmp alone on a behavioural IREP that ramps from 97.5 to 102.5 uA over 25 cycles and prints offset_pct, so that the mismatch row (30 runs of cmp) stays short. The cmp_bias bench measures the LSB on lna_bias from two operating points, runs the six quarter-LSB step cases on one comparator and, in the same transient, lets lna_bias step its code into a second comparator. Both read CMP 50 ns after the first decision on the new level.

| corner | lsb_ua | offset_pct | cmp_step_errors | cmp_bias_step_errors | search code of the bias case | cmp run | cmp_bias run |
|---|---|---|---|---|---|---|---|
| tt | 1.957 | 0.065 | 0 | 0 | 13 | 12 s | 145 s |
| ss_hot | 1.810 | 0.065 | 0 | 0 | 17 | 13 s | 130 s |
| ss_cold | 1.733 | 0.065 | 0 | 0 | 19 | 15 s | 146 s |
| ff_cold | 2.113 | 0.065 | 0 | 0 | 7 | 14 s | 151 s |

These are schematic figures from `signoff sim signoff/lna.toml cmp --corner CORNER --samples 0` and the same command for cmp_bias, two runs at a time. These figures were taken with a ramp from 99.5 to 100.5 uA over ten cycles (0.1 % a cycle). That ramp missed the offset of mismatch sample 1 at tt, so the bench now ramps over +-2.5 % at 0.2 % a cycle and reads offset_pct to that step. With the ramp turned round (100.5 down to 99.5 uA, scratch copy of the cmp deck at tt) CMP falls at +0.035 %, so the comparator no longer leans on its last decision.

Before the cascodes, the trim bench with mismatch at tt (`signoff sim signoff/lna.toml trim --corner tt --samples 30 -j 2`, schematic) gave idd_err_pct from -2.84 % (sample 15) to +3.81 % (sample 18) in 29 samples, with the transient and operating-point codes at most one step apart. Sample 29 stopped with a time step too small 251 ns after a falling edge, at the reset release, so the mismatch rows read as not measured. The other corners were not run with mismatch.

The trim bench at ss_cold with the buffered latch (`signoff sim signoff/lna.toml trim --corner ss_cold --samples 8 -j 2`, schematic, 435 s) ended in 8 of 9 runs, with idd_err_pct from -3.64 % (sample 7) to +0.32 % (sample 2) and the transient and operating-point codes equal in every run that ended. Sample 6 stopped during power-up (see open points). One nominal trim run at tt takes 81.6 s with the buffered latch and 79.0 s without it (scratch copies of the signoff deck run side by side), with the same code (12) and idd_err_pct.

### Open points

- Seven headroom entries miss 50 mV at ss_hot or ss_cold (see Headroom). MPV2C is out of saturation at both (-81 and -21 mV), because VDD - VB2 at 1.08 V holds no two saturated PMOS. A lower VB2 needs a lower current density in M3, which is the gain stage's to change.
- One trim run at tt takes 31 s with eight runs side by side, since the masters use the quasi-static model (40 s on a quiet machine before). Most of the transient's unknowns are internal nodes of the PSP model, some 14 for every MOS instance, and it spends about 3 Newton iterations a point, as the block did before the cascodes. The time step is limited to 2 ns because 5 ns and 3 ns stopped at the reset release at ss_hot.
- The bias block draws 3.7 mA instead of 2.5 mA, and the stage masters exceed their share of the trim budget (3.5 % against 2.0 %, computed).
- The sp bench reads a gain flatness of 12.5 dB at ss_hot and 13.2 dB at ss_cold against 2 dB. The bias block before the cascodes gives the same at ss_cold (13.19 dB, scratch run), so it comes from the RF chain.
- Mismatch sample 29 at tt once stopped 251 ns after a falling edge, at the reset release. A scratch copy of the trim deck with the kit's mismatch models and seed 29 ran to 6 us with the comparator before the buffers, so that stop was not reproduced. At the release RST rises 27 mV above VDD and the node takes +22 mV and then -10 mV (ss_cold sample 7), because RST follows RSTB by about 0.2 ns through a 1/0.5 um inverter loaded with 12 um of switch gate. It has not stopped a run since, and is not changed.
- About one mismatch run of the trim bench in 32 still stops with a time step too small inside the non-quasi-static model of an extracted RF device (see Failures met). The RF devices keep rfmode=1, because the S-parameter and noise benches need it.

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
- The startup row missed at ss_hot (5.00 us) and ss_cold (5.99 us, 6.07 us after the retune on the extracted core) on the 100 us ramp. The feed of the gain-stage master followed the supply by about 50 %/V between 0.97 and 1.04 V. A DC sweep at ss_cold split the change of MPV2's current between 1.015 and 1.08 V into 1.55 % from MPV1's VSD (VDD - VB1, against MPM's diode), 0.56 % from the replica, and 1.12 % from MPV2's own VSD (VDD - VB2, 0.21 to 0.28 V, against MPR's diode). The fix is the PMOS cascodes on GC.
- The first cascode gate bias had a single sink unit (1.1 uA), because a parameter in m= on the PDK's device was not taken. GC then fell by about 20 mV/us on the 1 us ramp and the currents had not settled 11 us after it. MUG is now 64 units.
- With the cascodes, one trim run at tt had not ended after 18 minutes, when we stopped it (more than 30 minutes in an earlier run). Profiling a scratch copy in chunks of 0.1 us with `rusage traniter tranpoints` showed about as many time points as before the cascodes but 4 to 20 Newton iterations a point from 1.5 us on, against about 3. No node rang, and the saved waveforms were smooth, so the time went into Newton iterations, not into steps. Removing cascodes one group at a time pinned it on MPRC, the cascode that carried MPR's diode connection: without it 2.5 iterations a point, without MPOC alone or with an ideal GC still 12 to 16 (Attempts). MPR is now a plain diode (see PMOS cascodes), and a trim run at tt takes 40 to 52 s.
- The bias report read `xmprc` after MPRC was gone, and the sp bench then gave no figures at all. The report now lists the devices that exist.
- Mismatch sample 2 of the trim bench at ss_cold stopped with a time step too small at 2.0166 us, naming M1's internal source (2.0157 us and the node bond after MPR went to 93 units). A scratch rerun of that sample with every node saved showed the analog nodes flat until CMP starts to fall, 16.6 ns after the first rising clock edge, and then out1 and the gate of the first gain stage jumping by 140 mV within one step and running away in steps of femtoseconds. Nothing in the circuit drives out1 from CMP, so we read it as a failed solve at the CMP edge rather than a real instability. It is not fixed. The earlier stops at the reset release (sample 29 at tt before the cascodes, sample 7 at ss_cold in the last whole run) were not rerun, so we do not know whether they share this cause.
- Mismatch sample 4 at ss_cold, after MPR went to 93 units, stopped with a time step too small at 0.665 us, on the supply ramp, with no node named. In a scratch copy of sample 2 we set the delays of the bridge that reads CMP to 20 ps and 100 ps in place of 1 ps. With 20 ps it stopped at 2.0167 us as before, and with 100 ps it stopped at 0.669 us on the supply ramp, both naming the node bond. So the stops follow the bond wire and its decoupling rather than one edge of the logic, and they move with small changes. They are not fixed.
- After MPR went to 93 units, the dropout sweep of the startup bench at ss_cold failed its operating point near 0.6 V (gmin and source stepping both failed) and sat in a transient op for minutes. The sweep now runs down from 1.4 V, so every point starts from a solved neighbour, and takes about 2 s. The dropout is unchanged (0.819 V at ss_cold).
- The cmp bench with the bias-driven cases ran past the 30-minute time-out at tt, ss_hot and ss_cold. ngspice's resource report on a scratch copy showed where the time went. With lna_bias in the circuit, Sparse 1.3 spent 21 s of 25 s in factoring, and the first steps failed at node vdd when the step was 1 ns. A 0.4 us stretch in which nothing moved took 43 s. The default pivot threshold (pivrel 1e-3) forces a pivot order with heavy fill-in. We split the bench: cmp keeps lna_cmp alone (12 to 15 s a corner), and cmp_bias sets pivrel=1e-6, which ran the operating points and 1 us of the transient in 21 s against 60 s, and steps at 2 ns at most over 10 us (130 to 151 s a corner). KLU took the same 0.4 us in 3.8 s, but it found the zero-bias matrix singular (internal source node of MRC) and the first operating point of the bench failed, so we did not keep it.
- After the split, cmp_bias at tt read case 2 (code 31 down to 13) as IREP above IREF. At code 13 the comparison node settles 9 mV below the trip level, and the latch still set CMP. The NAND SR latch was the cause. While Q is high, MBN1's source is held at ground by MBN2, so OUTP carried more gate capacitance than OUTN and the StrongARM leaned towards the state the SR latch already held. The cmp bench showed the same hysteresis as an offset of +0.165 % on a rising ramp against -0.065 % on a falling one (scratch copy at tt). Two inverters on each output (SETN, CLRN) fixed it, with +0.065 % and +0.035 %, and case 2 now reads right at every corner.
- Trim mismatch sample 7 at ss_cold stopped at 4.0173 us with a time step of 2.5e-21 s. In a scratch copy of its deck with the comparator's nodes saved, the stop came 17 ns after the rising edge at 4.0 us, not at the reset release (3.912 us). The SR latch was flipping on a slowly falling OUTP, because at ss_cold the latch inputs sit at 0.41 and 0.51 V, close to threshold, and the StrongARM took about 17 ns to resolve 100 mV. The slow output drove the NAND gates directly, so the two regenerative loops were coupled through the NAND's gate capacitance. With the buffered outputs the same deck runs to 6 us.
- After the merge of the buffered latch, mismatch samples of the trim bench still stopped with a time step too small, 1 to 4 of 32 runs over the four corners (`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 8 -j 8`), on the supply ramp near 0.7 us at ss_cold or at a CMP edge, naming bond, clockp or rfin. A dump of every node of ss_cold sample 5 up to the stop showed the internal nodes of one master device (MV2[2]) running away to kilovolts within femtoseconds. The masters and the replica used the RF symbol with rfmode=1, which selects the kit's non-quasi-static PSP model and its extra internal nodes. A bias copy carries DC only, so they now use the plain sg13_lv_nmos, whose quasi-static model gives the same DC (idd_err_pct at tt moved by 0.0001 %). Sample 5 now ends, and one trim run at tt fell from 41 to 31 s with eight runs side by side. The pivot threshold (pivrel=1e-6) and a looser reltol (1e-3) were tried on the trim bench first and each stopped other samples, so neither is kept. ss_cold sample 1 still stops at 0.698 us, now in the non-quasi-static model of a device of the extracted lna_gain (the RF devices keep rfmode=1), and is not fixed.
- The cmp_bias bench at ss_hot, after the cascodes were merged, read the case that steps from code 0 to code 16 as IREP above IREF (`signoff run signoff/lna.toml` in CI). An operating point of a scratch copy of the run deck, with IREP held at the trip level, gives IREP - IREF of -2.07, -0.20 and +1.66 uA at codes 15, 16 and 17, so code 16 sits 0.2 % below the reference, within the comparator's offset and the settling left at the decision. It is open in signoff/pending.

- The cmp_bias case that steps lna_bias from code 0 to code 16 read IREP above IREF at ss_hot. A scratch copy of the bench, with code 16 held one cycle longer and the node saved, put the comparison node 4.5 mV above the trip level at the first decision (9.89 us) and read the second decision right, so the bias has not settled from the 16-unit step when the reset releases about 231 ns after the falling edge. Code 16 is only 0.2 % below IREF at ss_hot. Two longer reset delays were tried on a scratch copy, with CD at 17 x 17 and 18 x 18 um (`signoff sim signoff/lna.toml cmp_bias --corner ss_hot,ss_cold`). ss_cold read every case right with both, and ss_hot still read this case wrong with both, so the bias needs more than the 60 ns or so that the larger CD adds. More would leave too little of the 400 ns low phase for the node at ss_cold, where the release comes about 310 ns after the edge, and a slower clock would take a trim run past about 40 s. Nothing is built, and the case stays a listed miss. The search never makes this step, since its first trial is the reset code, held since power-up.

- make mismatch (commit fe6e6fa) had three runs stop with a time step too small: ff_cold samples 102 and 115 near 0.39 us on the supply ramp, naming the clock input node, and tt sample 203 at 4.85 us after the search. The same failure stopped the trim bench at the ff_cold_wcs crossing at 0.37 us. Three changes to the bench were tried, none to the circuit:
  1. A pivot tolerance of 1e-6 (as in cmp_bias) carried sample 115 and the crossing through. A repeat of the 420 runs at ff_cold and tt (`signoff sim signoff/lna.toml trim --corner ff_cold,tt --samples 210 -j 8`) stopped only at ff_cold sample 102 and tt sample 203, now naming out3 and out2. The bench keeps this tolerance.
  2. With 200 fF of pad capacitance on CLK, scratch reruns of those two decks ended, but the 30-sample runs of the mismatch row at four corners (`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 30 -j 5`) then stopped at ss_cold sample 9 (1.38 us, node rfin). The crossings record at commit 95cc502 ran with this capacitance in place.
  3. A step limit of 1 ns ended all three of those decks in scratch reruns (-1.53 %, -1.73 % and +2.00 % after trim), but the same 30-sample runs then stopped at ss_cold samples 1, 19 and 26 (0.65 to 0.77 us on the supply ramp) before they were ended.

  The stops follow the solver's step sequence rather than one node, and the pad capacitance and the step limit were taken out again. With the pivot tolerance alone, CI on a clean clone at commit a87a218 stopped in ss_cold samples 1 (0.698 us, node clockp) and 30 (0.689 us, node bond), both on the supply ramp.

## Attempts

Startup row on the 100 us ramp, before the cascodes and while building them (scratch decks from the startup bench, schematic bias):

| attempt | ss_cold | ss_hot | tt | ff_cold |
|---|---|---|---|---|
| L = 1 to 2 um in the replica load (earlier build) | | | 5.34 to 4.67 us | |
| 160/2 um load units (earlier build) | 6.29 to 6.13 us | 5.52 to 5.18 us | | |
| MPM, MPV1 at 80/2 um | 5.40 us | | | |
| same, load units 80/3 um | 5.14 us | | | |
| cascodes on MPM, MPV1 only, GC from a 0.5/2 um diode | 5.35 us | 4.74 us | 2.83 us | 3.80 us |
| same, load units 80/3 um | 5.08 us | 4.68 us | 2.42 us | 3.40 us |
| cascodes on every mirror, GC from an ideal source 0.65 V below VDD, 40/1 um cascodes | 2.32 us | 3.16 us | 0 | 0 |
| same, 80/0.5 um cascodes, GC 0.6 V below VDD | | 2.67 us | | |
| same, 80/0.25 um cascodes and a real GC diode (one sink unit) | 5.33 us | 4.66 us | 1.81 us | 0 |
| cascodes on every mirror, 160/0.5 um load cascodes, MPG 48/2 um on 64 units | 2.32 us | 2.91 us | 0 | 0 |
| same, with MPV2C and MPV4C at 58 and 41 units after the retune | 2.81 us | 3.33 us | 0 | 0 |
| same without MPRC, MPR a plain diode (built) | 2.58 us | 3.23 us | 0 | 0 |

Trim run time with the cascodes, scratch copies of the trim bench at tt, mean Newton iterations a time point between 1.5 and 2.1 us, where the clock is still held (about 3 before the cascodes):

| variant | iterations a point |
|---|---|
| every cascode, as first built | 8.5 |
| without MPMC and MPV1C | 6.2 |
| without MPOC | 15.9 |
| GC from an ideal source | 11.8 |
| load cascodes at 80/0.5 um | 17.9 |
| load cascodes at 40/0.5 um | 8.6 |
| without MPV2C and MPV4C | 27.2 |
| without MPRC, MPR a plain diode (built) | 2.5 |
| without any load cascode | 2.5 |
