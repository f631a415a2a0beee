# Upper level and benches

lna_top.spice places the leaf cells, T1 and the three tanks, and decouples the
supply. The benches feed it through the bond wire (0.5 nH and 0.2 ohm) from
the tester's supply. This note describes the supply network and the
estimates that the upper level carries, and keeps the failures met while
putting the macro together, each with its cause and fix.

## Supply network and estimates

VDD is the decoupling node (60 pF of MIM, half of it damped against the bond
wire). The bias and the comparator sit on it. Each RF stage has a tap of its
own (vdd1, vdda, vddb and vddf for the follower), fed from VDD through a
route estimate. Each tap has a low-loss capacitor and, in a parallel branch,
a damped one. The route estimates are global parameters, so a run can scale
them (`--at route_scale=1.5`).

| estimate | where | value |
|---|---|---|
| supply route, each tap | lroute, rroute | 50 pH and 0.1 ohm, times route_scale (default 1) |
| tap capacitor, each tap | xctap | cap_cmim 80 x 80 um, m=2 (19 pF) |
| tap damper, each tap | xcdtap with xrdtap | cap_cmim 73 x 73 um (8 pF) in series with rppd 40 x 0.5 um (about 3 ohm) |
| tank route | ctank1 to ctank3 on out1, out2, out3 | tank_route, 30 fF |
| gate estimates | CE1, CE3, CE7 in the leaf cells | 20 % of the gate capacitance of M1, M3 and M7 |
| in-cell wire estimates | leaf cells | 5 to 10 fF, as before |

The route resonates with the 27 pF of each tap near 4.3 GHz (computed), below
the band. The table below was run with the first 16 pF taps, before they grew
to 19 pF (see Least gain with fast passives). With the routes scaled, from
`signoff sim signoff/lna.toml sp --corner CORNER --samples 0 --at route_scale=S`
(schematic):

| corner | route_scale | least gain | gain at 10 / 14 / 18 GHz | S11 worst | mu | mu in the band |
|---|---|---|---|---|---|---|
| tt | 0.5 | 9.15 dB | 9.1 / 13.6 / 12.6 dB | -10.49 dB | 1.291 | 1.396 |
| tt | 1 | 12.38 dB | 12.4 / 14.6 / 12.9 dB | -10.49 dB | 1.291 | 1.449 |
| tt | 1.5 | 11.70 dB | 11.7 / 14.7 / 12.9 dB | -10.46 dB | 1.291 | 1.445 |
| ff_cold | 0.5 | 10.31 dB | 10.3 / 14.9 / 14.6 dB | -10.65 dB | 1.290 | 1.329 |
| ff_cold | 1 | 14.54 dB | 14.6 / 16.3 / 14.9 dB | -10.71 dB | 1.290 | 1.412 |
| ff_cold | 1.5 | 13.72 dB | 13.7 / 16.4 / 14.9 dB | -10.62 dB | 1.290 | 1.406 |

mu stays at 1.29 over 1 to 40 GHz and at 1.33 or more in the band. Note that
at half the route inductance the resonance moves up toward the band and
takes 3 dB off the 10 GHz edge. Twice the damper (16 pF behind 2 ohm) gave
back only 0.5 dB of it, so it was not adopted.

## Design failures

| failure | cause | fix |
|---|---|---|
| Gain of 5.6 dB at 14 GHz and mu of 0.70 at tt, where the chain gave 21.9 dB on an ideal supply | A single 1.35 pF decoupling capacitor left VDD 8 ohm or more from ground at 14 GHz behind 44 ohm of bond wire, so the three tanks coupled through the supply | 30 pF of MIM from VDD to VSS, and another 30 pF in series with about 3 ohm of rppd that damps the bond wire's resonance with it (near 1 GHz). Gain came back to 23.1 dB and mu to 1.22 |
| The trim search started from code 0 instead of the reset code 16 | The tester held rst_n low from time zero. The logic's reset is asynchronous on the falling edge, and Verilator's two-state model sees no edge, so the flops kept their power-on zero | The tester drives rst_n high, pulls it low at 0.2 us and releases it at 1.5 us |
| Untrimmed IDD read 20 % low | The bench's 100 pF DC block at RFIN and the 5 kohm gate bias resistor settle with a 0.5 us time constant, so M1's gate had not settled when the untrimmed window opened | 10 pF DC blocks in the transient benches (1.1 ohm at 14 GHz); the port sweeps keep 100 pF |
| The operating-point search in the trim bench failed on an empty vector | The transient's .save list left out the nodes that the search reads, and the search's vectors were made in the transient's plot, which the later operating points do not see | The search keeps its vectors in the const plot, and the bench saves the IREF pin and the comparison node |
| The operating-point search read 1 to 2 LSB off, or with the wrong sign at ss_cold | With the clock held, the comparison node moves from the trip level only by the difference times about 60 kohm (29 mV for a quarter LSB), never to a rail, so comparing it with VDD/2 is wrong | The search compares the comparison node with the IREF pin, which is the trip level |
| An alterparam changed nothing | ngspice's alterparam silently ignores `name = value` with spaces | The search writes `alterparam trim4=$&level4` |
| NF read 0.2 to 0.3 dB low | ngspice 45 reads a resistor's instance temp as an offset from 27 C, so temp=16.85 put the source at 317 K | The source resistor carries temp=-10.15, which holds it at 290 K at -40, 27 and 85 C |
| A trim run took over 2.5 minutes instead of one | The same under-decoupled supply let the chain oscillate in the transient, which forced tiny time steps | Fixed by the decoupling above |
| Gain at 14 GHz fell from 23.3 to 16.0 dB at tt once each stage had its own route and tap, before any other estimate | Each tap had only 3 pF of low-loss MIM, so at 14 GHz the damper branch (3 ohm and 10.8 pF) carried the tank current, in series with LD3 (22 ohm at 14 GHz, 2.2 ohm of its own loss) | 16 pF of low-loss MIM at each tap, with the damper's 8 pF and 3 ohm in parallel, so the tap resonance falls below the band. The route estimates then cost 1.0 dB of least gain at ss_hot |
| Least gain of 12.25 dB at 10 GHz at the crossing of slow MOS with fast passives (ss_hot_bcs), against 13.71 dB at ss_hot | The tanks were retuned at ss_hot with the MIM at wcs. The tap capacitors take part in the tuning of the 10 GHz edge, and at bcs the 16 pF taps were 20 % smaller than during the search | Low-loss tap capacitors of 80 x 80 um (19 pF), sized for the low corner. 13.04 dB at ss_hot_bcs (Least gain with fast passives) |

## Rebuild on the devices as drawn

The first drawn core met the gain and S11 rows only because its extracted
netlists merged every device's fingers into one instance. The kit's RF model
puts about 40 ohm of gate resistance into each instance and part of its
capacitance into each finger, so the merge flattered the input and the gain
stages. layout/group_fingers.py now groups the extracted fingers back into
the copies as drawn (a known-answer test covers copies of 2 and of 5
fingers), and tests/test_drawn_devices.py compares the grouped netlist of
each RF cell with its schematic, device by device. The whole chain was then
rebuilt on those netlists. The sections after this one describe the first
drawn core and are kept for the failures met there.

### Starting point

The first drawn core with its fingers grouped as drawn, nothing else
changed, from `signoff sim signoff/lna.toml sp nf main --corner
tt,ss_hot,ss_cold,ff_cold --samples 0` at commit c5eed45 (RF cells
extracted, lna_bias and lna_cmp as schematics):

| corner | least gain | flatness | gain at 10 / 14 / 18 GHz | S11 worst | mu | NF, greatest | main gain | ring-down |
|---|---|---|---|---|---|---|---|---|
| tt | 17.10 dB | 12.31 dB | 17.81 / 19.86 / 17.10 dB | -7.30 dB | 1.264 | 8.03 dB | 19.24 dB | -36.2 dB |
| ss_hot | 11.61 dB | 13.74 dB | 13.52 / 15.81 / 11.61 dB | -7.00 dB | 1.260 | 10.66 dB | 15.09 dB | -34.9 dB |
| ss_cold | 16.77 dB | 13.32 dB | 18.63 / 19.32 / 16.77 dB | -7.05 dB | 1.264 | 7.40 dB | 18.70 dB | -33.9 dB |
| ff_cold | 19.53 dB | 11.88 dB | 20.38 / 22.06 / 20.37 dB | -7.91 dB | 1.265 | 6.25 dB | 21.49 dB | -35.1 dB |

The gain peaked 12 to 14 dB above its least value at every corner, and S11
missed the specification's -8 dB at every corner.

### Gain-bandwidth budget

We split the chain at ss_hot into node capacitances and stage
transconductances before tuning anything. A scratch copy of the sp deck at
fixed codes injected a test current at each tank node to read its
admittance, took the inductor's own admittance out, and divided each stage's
voltage gain by its node impedance (c5eed45, extracted, ss_hot):

| node | whole capacitance | stage transconductance | stage gain at 10 / 14 / 18 GHz |
|---|---|---|---|
| out1 (input stage, LD1) | 348 to 361 fF | 23 to 35 mS from M1's gate | 12.2 / 9.4 / 0.8 dB (2·Vout1/Vs) |
| out2 (stage A, LD2) | 427 to 440 fF | 28 to 32 mS | 9.5 / 6.8 / -1.1 dB |
| out3 (stage B, LD3) | 324 to 374 fF, with -0.5 mS at 18 GHz | 30 mS | -4.4 / 3.7 / 16.1 dB |
| follower into 150 fF | | | -3.5 / -4.3 / -5.1 dB |

A single tank holds gm·QL/(ω0·C) at its peak, so each gain stage carries a
gain-bandwidth of gm/(2π·C), about 11 GHz here. At a loaded Q of 3 a stage
then gives about 7.5 dB at its peak and is 3 dB down 2.3 GHz either side.
Three such tanks staggered across 10 to 18 GHz, with the input stage's 1/f
transconductance from the source and the follower's 4 to 5 dB of loss, come
to about 12 dB flat within 3 dB, which is what the probe of the plan found
with tanks and damping alone. The stage B tank leaned on the follower's
negative input conductance to reach its 18 GHz peak, which is the mode that
rang.

The budget therefore takes the levers in this order:

1. Less capacitance on the tank nodes. The drains of M2 and M4 and the sink
   M8 were redrawn on shared diffusions (layout notes, Extracted wiring
   capacitance): stage A's OUT went from 160 to 131 fF, the input stage's
   from 90 to 86 fF, the follower's output from 351 to 343 fF, all at tt.
   M4 stays 44 copies: 36 copies would save 23 fF but leave M3 40 mV of
   VDS - VDSAT at ss_cold against the 50 mV that the headroom budget asks.
2. LS2 between stage A's tank node and stage B's coupling capacitor. It
   splits out2 into M4's drain side and stage B's input (C1 in series with
   M3's gate), so each capacitance sees only part of the other. Stage A's
   tank is then tuned low and heavily damped, and the LS2 section lifts the
   top of the band.
3. LO between the follower's source and RFOUT. It resonates the 150 fF load
   against the follower's own output capacitance near the top of the band,
   where the follower lost most (computed series resonance of 0.69 nH with
   343 fF and 150 fF in series: 18.8 GHz).
4. A kit damper across each tank, for a loaded Q of about 3 or less and no
   pole that rings.
5. T1's k raised from 0.78 to 0.85 with L2 longer, which adds inductance in
   the gate loop for the same real part, because at n = 2 the real part
   follows (1 - k/2)·L2.

LS1 was tried and the search drove it to 0.03 to 0.04 nH, because splitting
out1 moves LD1 and with it the input's Miller shunt and S11, so it was left
out. More stage current was not needed: the chain closed its budget at
33.7 mW at tt, and the 1.3 mW left under the 35 mW target is kept for the
bias masters' share of the trim error.

The follower's input conductance is held positive by a 282 ohm rppd from
its gate to VDD inside lna_sf (design notes "Gain stages and source
follower", Follower gate network). Alone that shunt cost the chain 4 to 6 dB
at 18 GHz, because the negative conductance had been adding to stage B's
gain, and LO and the retune gave it back.

### Tuning

With the cells redrawn, every value was searched at the four corners at
once in the scratch deck (sweep 0.5 to 40 GHz at the operating-point codes,
ring-down predicted from the sweep as in Ring-down after the tone below):
LD1, LD2, LD3, LS2, LO, L2 (L1 = L2/4), k, the series inductor and the three
damper lengths. The objective took the least gain at the worst corner up to
16.8 dB and then the flatness, with S11 held at -9.8 dB or less, mu at 1.12
or more and the predicted ring-down at -50 dB or less. A first search for
the least gain alone reached 19.1 dB at ss_hot with 3.1 to 3.6 dB of
flatness. Since the least gain is the binding row and flatness the stretch
row, we kept 0.8 dB of margin over the 16 dB target and spent the rest on
flatness.

| element | value |
|---|---|
| LD1, LD2, LD3 | 0.652, 1.184, 0.207 nH |
| LS2, LO | 0.960, 0.691 nH |
| T1 | L1 0.134 nH, L2 0.537 nH, k 0.85, in series 0.383 nH from M1's drain |
| dampers (rppd, 1 um wide) | 12.8 um (about 3.4 kohm) across LD1, 2.9 um (0.77 kohm) across LD2, 4.9 um (1.3 kohm) across LD3 |

LS2 with stage B's input (about 240 fF through C1, computed) resonates near
10.5 GHz, and LO's series resonance is computed at 18.8 GHz. Both sit inside
the 1 to 40 GHz sweep of mu, which stays at 1.12 or more.

### Results

Extracted core with its devices as drawn, from `signoff sim signoff/lna.toml
sp nf main trim startup --corner tt,ss_hot,ss_cold,ff_cold --samples 0` at
commit eb46de3 (lna_bias and lna_cmp as schematics; startup from the run
after its pivot tolerance was set, commit 69b3cd6):

| corner | least gain | flatness | gain at 10 / 14 / 18 GHz | S11 worst | mu | mu in the band | follower conductance | NF, greatest | main gain | ring-down |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.80 dB | 2.63 dB | 21.15 / 21.50 / 20.80 dB | -10.06 dB | 1.121 | 1.271 | 1.37 mS | 8.08 dB | 21.50 dB | -63.4 dB |
| ss_hot | 16.79 dB | 2.76 dB | 17.75 / 17.29 / 16.79 dB | -9.80 dB | 1.121 | 1.284 | 1.26 mS | 10.35 dB | 17.28 dB | -63.4 dB |
| ss_cold | 20.62 dB | 2.93 dB | 21.94 / 21.36 / 20.87 dB | -9.88 dB | 1.120 | 1.255 | 1.04 mS | 7.44 dB | 21.36 dB | -62.1 dB |
| ff_cold | 22.96 dB | 2.90 dB | 22.96 / 23.82 / 22.97 dB | -10.39 dB | 1.121 | 1.261 | 1.48 mS | 6.38 dB | 23.83 dB | -58.9 dB |

Each stage's gain at ss_hot, tank node to tank node, as the sp bench prints
it (stage B's includes LS2, the follower's LO):

| stage | 10 GHz | 14 GHz | 18 GHz |
|---|---|---|---|
| input stage, 2·Vout1/Vs | 16.1 dB | 6.6 dB | -2.1 dB |
| stage A | -7.2 dB | 2.1 dB | 14.0 dB |
| stage B with LS2 | 7.7 dB | 2.0 dB | 2.9 dB |
| follower with LO | -5.3 dB | -9.1 dB | -5.1 dB |

The trim bench gives 33.74 mW at tt and IDD after trim within -1.22 to
-0.12 % at the four corners. startup settles in 3.23 us at worst (ss_hot,
100 us ramp). NF at 18 GHz is 10.35 dB at ss_hot against 10.66 dB before
the rebuild, so no row was traded for it, and it stays out of reach
(doc/attempts).

Against the targets of the plan: least gain 16 dB or more at ss_hot is met
(16.79 dB), flatness 3 dB or less at every corner is met (2.93 dB at worst),
S11 -9.5 dB or less is met (-9.80 dB), the ring-down of -50 dB or less is
met (-58.9 dB), mu 1.1 or more is met (1.120). The stretch flatness of 2 dB
is not reached. Stability with every inductor at Q = 7 and 20 and with the
routes at half and one and a half times, and tolerance of every inductor to
5 %, are recorded in doc/runs (make stability, make tolerance).

### Failures met in the rebuild

| failure | cause | fix |
|---|---|---|
| Least gain 11.61 dB at ss_hot and S11 -7.00 dB once the extracted fingers were grouped as drawn | The finger merge had given each RF device one instance, and with it a fraction of the RF model's 40 ohm gate resistance per instance and a different split of its capacitance | Fingers grouped back into the drawn copies, with a device comparison against the schematic; the chain rebuilt on them |
| The follower's gate shunt cost 4.1 to 5.6 dB of least gain at 18 GHz | The follower's negative input conductance had been cancelling stage B's tank loss, which was both a gain and the ringing mode | LO at the output and the retune above, with the shunt kept |
| A series inductor before the follower (0.75 nH, in place of LS2) gave mu 0.66 to 0.86 and a 45 to 52 dB peak | It resonates with the follower's input, whose conductance is negative | Series peaking before stage B and at the output only |
| The startup bench stopped with a time step too small at ff_cold, 0.37 us into the 1 us ramp, at the source resistor of RFIN, once the chain was rebuilt | A numerical stop of ngspice with the default pivot tolerance; a scratch copy with a 1 ns step limit ran through without any fast swing at the RF nodes | The trim bench's pivrel=1e-6 in the startup bench; a 10 ns step limit instead had moved the stop to tt |

## Tanks against the least gain at ss_hot

With the real bias and the trim, the least gain over 10 to 18 GHz at ss_hot
was 12.68 dB at 10 GHz (LD1, LD2, LD3 = 0.53, 0.84, 0.253 nH), because the
gain stages run about 10 % under their nominal currents there (their VDS is
lower than their masters'). More stage current would take the power at tt
past 36 mW. We retuned the tanks with the sp bench at ss_hot (schematic,
after the operating-point search):

| LD1 (nH) | LD2 (nH) | LD3 (nH) | least gain, ss_hot (dB) | at 10 / 14 / 18 GHz (dB) |
|---|---|---|---|---|
| 0.53 | 0.72 | 0.253 | 10.23 | 10.23 / 17.42 / 13.87 |
| 0.53 | 0.78 | 0.253 | 11.93 | 11.93 / 16.62 / 13.58 |
| 0.53 | 0.84 | 0.253 | 12.68 | 12.68 / 15.97 / 13.33 |
| 0.53 | 0.90 | 0.253 | 11.67 | 12.41 / 15.43 / 13.12 |
| 0.53 | 0.96 | 0.253 | 10.73 | 11.56 / 14.98 / 12.94 |
| 0.50 | 0.84 | 0.28 | 11.55 | 13.01 / 17.69 / 11.55 |
| 0.57 | 0.84 | 0.28 | 10.44 | 15.03 / 19.01 / 10.44 |
| 0.55 | 0.84 | 0.255 | 12.99 | 13.35 / 16.48 / 12.99 |
| 0.55 | 0.84 | 0.25 | 13.01 | 13.12 / 16.01 / 13.01 |
| 0.545 | 0.84 | 0.252 | 13.07 | 13.07 / 16.14 / 13.11 |

The last line is the design. It meets the limit at ss_hot by less than
0.1 dB on the schematic, so the drawn and extracted core will need more
gain at the band edges.

## Retune on the extracted core

Once the three RF cells were drawn, their extracted netlists replaced the
schematic's gate and wire estimates, and the chain was retuned on them with
the supply routes and the 30 fF tank routes of lna_top still in place. The
extraction gives less capacitance than the estimates had assumed (design
notes "Drawn core", What extraction gives the RF devices), so the tanks tuned
on the estimates sat too high and the least gain at ss_hot was 9.88 dB. A
random search over LD1, LD2, LD3, the series inductor and L2 (L1 = L2/4, so
n stays 2) at ss_hot, with S11 held at -9.5 dB or less and mu at 1.1 or more,
was run on `signoff sim signoff/lna.toml sp --corner ss_hot --samples 0` with
`--at` on each value. It was repeated after the rebuilt bias came in, which
ran the gain stages and the follower 4 to 5 % lower at ss_hot than before.

| step | LD1, LD2, LD3 (nH) | series, L2 (nH) | gain stages, follower | least gain, ss_hot (dB) | S11 worst, ss_hot (dB) |
|---|---|---|---|---|---|
| tuned on the estimates | 0.342, 0.537, 0.212 | 0.165, 0.55 | 6.3, 5.7 mA | 9.88 | -8.86 |
| first search, old bias | 0.502, 0.454, 0.226 | 0.248, 0.506 | 6.5, 5.9 mA | 13.36 | -9.65 |
| same tanks, rebuilt bias | 0.502, 0.454, 0.226 | 0.248, 0.506 | 6.2, 5.6 mA | 12.58 | -9.64 |
| MPV2 from 54 to 58 units | 0.502, 0.454, 0.226 | 0.258, 0.497 | 6.8, 5.6 mA | 13.18 | -9.53 |
| MPV4 from 37 to 41 units (adopted) | 0.502, 0.454, 0.226 | 0.258, 0.497 | 6.8, 6.2 mA | 13.71 | -9.53 |
| MPV4 at 45 units | same | same | 6.8, 6.8 mA | 13.77 | -9.53 |

The extra 1.6 mA takes the power at tt to 34.0 mW (trim bench), inside the
35 mW target. 45 units for the follower gave only 0.05 dB more for 0.6 mA, so
41 was kept. Raising MPV1 does nothing, because the search trims the VB1
master back until the replica meets the reference.

Extracted core, the adopted design, from `signoff sim signoff/lna.toml sp nf
--corner tt,ss_hot,ss_cold,ff_cold --samples 0` (lna_bias and lna_cmp as
schematics):

| corner | least gain (dB) | gain at 10 / 14 / 18 GHz (dB) | S11 worst, 11 to 17 GHz (dB) | mu, 1 to 40 GHz | mu in the band | NF, greatest (dB) |
|---|---|---|---|---|---|---|
| tt | 17.68 | 17.68 / 20.55 / 19.85 | -9.59 | 1.235 | 1.500 | 7.87 |
| ss_hot | 13.71 | 13.71 / 16.67 / 13.84 | -9.53 | 1.224 | 1.564 | 10.53 |
| ss_cold | 18.61 | 18.61 / 19.94 / 19.40 | -9.61 | 1.231 | 1.451 | 7.28 |
| ff_cold | 19.82 | 19.82 / 22.73 / 23.71 | -10.46 | 1.243 | 1.419 | 6.08 |

The least gain at ss_hot stays under the plan's 14.5 dB target. Three
attempts at it on the schematic with the estimates are recorded in the gain
stages' notes (Attempts at the gain target). A fourth gain stage was also
tried there, on the schematic with the estimates, at 4.7 mA in each of three
gain stages (about the same total current) with a damping resistor across
each tank, searched the same way at ss_hot: 11.06 dB against 8.49 dB for the
three-stage chain on the same estimates. That is a change of the
architecture, which would go through design review first, and it was not
carried to the extracted core.

## Ring-down after the tone

The main bench stops its 14 GHz tone and reads the largest swing of RFOUT in
the 0.5 ns that start 1 ns later. On the extracted core the row missed at
every corner, worst at ff_cold with -26.7 dB (`signoff sim signoff/lna.toml
main --corner ff_cold --samples 0`). We looked at the waveform of that run
before changing anything.

The residual is one damped tone at 10.6 GHz. A fit over 0.8 to 2 ns after
the tone gives a decay time of 0.43 ns (Q of 14) and 11.9 mV at the moment
the tone stops, against 31.9 mV of tone at the output. The mean of RFOUT is
601.2 mV before the tone and after it, and moves by 0.1 mV across the
window, so neither a bias node disturbed by the tone nor a slow drift is
involved. The measurement reads this case correctly, which a known-answer
test of a ring at a frequency other than the tone's now checks.

The same ring can be predicted from the port sweep alone. We fed a 42-cycle
tone through the transfer function of the sp bench (gain into the 150 fF
load) and applied the same measurement. It gives -28.8 dB at ff_cold and
-34.2 dB at ss_hot, within 2 dB of the transients, so the ring is a
small-signal pole of the chain. The sp sweep shows it directly. At ff_cold
the gain rises from 19.8 dB at 10 GHz to a peak of 32.3 dB at 11.0 GHz, and
a second peak of 27.7 dB sits at 17.6 GHz (flatness 12.5 dB, from
`signoff sim signoff/lna.toml sp --corner ff_cold --samples 0`).

To find where the pole lives, we split the admittance at each tank node
into its branches with a current injected at the node (scratch copy of the
sp deck, extracted core, ff_cold, code 7). After the retune on the extracted
core, the tanks of stage 1 (LD1) and stage A (LD2) both resonate near
11.2 GHz. At 10.4 GHz the output of stage A shows -2.35 mS against the
4.5 mS of loss in the LD2 branch, so about half of that tank's loss is
cancelled. The negative conductance comes from feedback around stage A: the
voltage at OUT reaches the cascode node through M4's drain-to-source
capacitance, and from there M3's gate and the stage 1 tank through M3's
gate-to-drain capacitance. Extraction adds 37 fF from OUT to the cascode
node and 20 fF from the cascode node to M3's gate in lna_gain, and 22 fF from
CAS to OUT in lna_in, on top of the devices' own capacitances. With both
tanks on the same frequency, that loop raises the Q of the mode to 14,
while every inductor alone has a Q of 9.4 at 10 GHz.

Each candidate cause was changed alone in the scratch deck (extracted,
ff_cold, code 7, ring-down predicted from the sweep):

| change | predicted ring-down | peak gain | least gain, ff_cold |
|---|---|---|---|
| none | -28.8 dB | 32.3 dB at 11.0 GHz | 19.82 dB |
| supply routes at 1/1000 of their estimate | -30.8 dB | 32.9 dB | 21.09 dB |
| cascode gates of both gain stages on 100 pF | -26.2 dB | 32.7 dB | 19.55 dB |
| cascode gate of the input stage on 100 pF | -27.5 dB | 33.0 dB | 19.96 dB |
| LD1 at 0.40 nH instead of 0.502 nH | -34.0 dB | 29.6 dB at 17.6 GHz | 14.30 dB (S11 -8.14 dB) |
| OUT to cascode node in lna_gain at 5 fF | -36.0 dB | 29.9 dB | 19.65 dB |
| as above, with cascode node to gate and CAS to OUT at 5 fF too | -40.5 dB | 31.1 dB | 17.52 dB |

The supply taps, the cascode gate decoupling and the DC block are not the
cause. The mode needs both the synchronous tanks and the reverse coupling of
the cascodes. From the fitted start amplitude, the row needs the mode's Q to
fall to about 9 at ff_cold.

### Attempts at the ring-down

Every figure here is extracted. Attempts 1, 3, 4 and 5 used the scratch deck at
fixed codes (16 at ss_hot, 7 at ff_cold) with the ring-down predicted from
the sweep. That deck is the run deck that the sp bench writes, with the
inductors and tap sizes made parameters and only the sweep kept, run by
`ngspice -b`. It is not part of the project.

| attempt | change | least gain, ss_hot | ring-down, ff_cold | result |
|---|---|---|---|---|
| 1 | LD1, LD2, LD3, series inductor and L2 searched (4 rounds of 20) for the least ring-down with the least gain at ss_hot held at 13.71 dB and S11 at -9.5 dB | 13.71 dB | -28.8 dB predicted | no candidate improved on the present tanks |
| 1a | as 1 with the least gain allowed down to 13.0 dB | 13.04 dB | -29.8 dB predicted | 0.7 dB of gain buys 1 dB of ring-down |
| 1b | 30 random sets over wide ranges (LD1 0.30 to 0.58 nH, LD2 0.38 to 0.62 nH) | 8.26 dB for the best ring-down | -39.5 dB predicted | every set that rings less loses the 10 GHz edge |
| 2 | cascode node of lna_gain drawn as 1 um metal3 bars across M3's gate strap, kept 1.2 um from M4's drain strap (`make layout extracted`) | not run | not run | OUT to cascode node 37.2 to 33.9 fF, cascode node to gate 19.7 to 18.7 fF. Most of the coupling is inside the device rows, so the change was not kept |
| 3 | the three couplings of the table above at 5 fF, then the tanks searched again (LD1 0.607, LD2 0.395, LD3 0.237, series 0.215, L2 0.442 nH) | 13.74 dB | -42.2 dB predicted | a sensitivity only, since the drawn cells cannot reach 5 fF |
| 4 | a resistor across LD2 (ideal, scratch deck, 19 pF taps): 1.5 kohm, 600 ohm, 300 ohm | 13.64, 13.33, 12.39 dB | -31.1, -33.1, -34.0 dB predicted | loses gain and S11 (-9.42 dB at ss_hot with 600 ohm) long before the row. 1.5 kohm across LD1 gave 13.63 dB and -30.1 dB. Not adopted, since each costs least gain and adds tank noise |
| 5 | gate stopper in lna_gain between C1 and M3's gate (a plain resistor standing for an rppd), in both gain stages, tanks unchanged: 2 to 50 ohm (table below) | 12.96 dB at 6 ohm | -33.9 dB predicted at 6 ohm, -35.3 dB from the main bench | the 11 GHz mode is damped, but a second mode on LD3 near 17 GHz is left at ff_cold and the least gain at ss_hot falls under 13 dB from 6 ohm. Not adopted |
| 5a | as 5 with LD1, LD2, LD3, series inductor and L2 searched with the stopper (100 random sets, 2 rounds) | 13.06 dB for the best ring-down that holds 13 dB | -33.3 dB predicted | the 12 sets that reach -40 dB at ff_cold keep at most 8.74 dB at ss_hot |
| 5b | as 5 in stage A only (stage B without the stopper), 4 to 20 ohm | 13.42 dB at 8 ohm, 12.95 dB at 12 ohm | -32.8 and -33.4 dB predicted | no better than 5 |
| 5c | 6 ohm as 5, and the follower's stopper in lna_sf narrowed from 60 to 30, 20 and 12 um (about 6.6, 10 and 16 ohm) | 12.15, 10.45, 7.60 dB | -43.3, -50.2, -54.6 dB predicted | both modes are damped, at a cost of 1.6 dB or more of least gain. 60 random sets of the tanks with both stoppers (2 to 7 ohm, 22 to 60 um) held at most 11.66 dB at ss_hot with -41 dB or less at ff_cold |

The stopper of attempt 5 puts a positive series resistance in front of the
negative input conductance of each gain stage. For the scratch runs we
inserted it into the extracted netlist of lna_gain as a plain resistor
between C1's bottom plate and the gates of M3, with the couplings of the gate
strap to the cascode node and to OUT moved to the gate side. It was not drawn.
Every run of this attempt has the 19 pF taps (Least gain with fast passives).
Predicted from the sweep (scratch deck, codes 16 at ss_hot and 7 at ff_cold):

| stopper | least gain, ss_hot | S11 worst, ss_hot | ring-down, ss_hot | least gain, ff_cold | ring-down, ff_cold | peak gain, ff_cold |
|---|---|---|---|---|---|---|
| none | 13.71 dB | -9.56 dB | -32.6 dB | 20.16 dB | -28.8 dB | 32.5 dB |
| 2 ohm | 13.62 dB | -9.52 dB | -35.4 dB | 20.01 dB | -31.5 dB | 31.0 dB |
| 4 ohm | 13.40 dB | -9.47 dB | -37.7 dB | 19.86 dB | -33.1 dB | 29.7 dB |
| 6 ohm | 12.96 dB | -9.41 dB | -39.5 dB | 19.65 dB | -33.9 dB | 28.5 dB |
| 8 ohm | 12.49 dB | -9.36 dB | -40.6 dB | 19.16 dB | -34.2 dB | 27.8 dB |
| 10 ohm | 12.00 dB | -9.31 dB | -41.3 dB | 18.63 dB | -34.2 dB | 27.7 dB |
| 16 ohm | 10.49 dB | -9.17 dB | -41.9 dB | 16.92 dB | -33.5 dB | 27.5 dB |
| 35 ohm | 5.80 dB | -8.88 dB | -40.4 dB | 11.60 dB | -31.7 dB | 26.5 dB |
| 50 ohm | 2.53 dB | -8.74 dB | -39.0 dB | 8.05 dB | -30.6 dB | 25.8 dB |

mu stays at 1.22 (ss_hot) and 1.24 (ff_cold) throughout. At ss_hot the row
would be met from about 8 ohm, but at ff_cold the ring-down stops near
-34 dB whatever the value, so no stopper meets the row there. Once the
11 GHz peak is down, the sharp second peak near 17.6 GHz (27.5 dB, stage B's
tank) sets the residual, and the stopper does not reach it. With 8 ohm, a
1.5 kohm damper across LD3 gives -41.4 dB predicted at ff_cold and 12.27 dB
at ss_hot, and moving LD3 to 0.21 nH gives -51.9 dB and 10.15 dB.

We confirmed the prediction with copies of the benches' own run decks
(from `signoff sim signoff/lna.toml main --corner CORNER --samples 0`, and
sp and nf at ss_hot in the same way), with the stopper inserted as above and
each copy run by `ngspice -b`:

| bench, corner | stopper | figure | without the stopper |
|---|---|---|---|
| main, tt | 6 ohm | ring-down -39.0 dB, gain 19.18 dB | -32.8 dB, 20.04 dB |
| main, ss_hot | 6 ohm | ring-down -38.4 dB, gain 15.23 dB | -32.3 dB, 16.06 dB |
| main, ss_cold | 6 ohm | ring-down -37.0 dB, gain 18.60 dB | -30.6 dB, 19.40 dB |
| main, ff_cold | 6 ohm | ring-down -35.3 dB, gain 21.34 dB | -29.7 dB, 22.23 dB |
| main, ff_cold | 10 ohm | ring-down -35.2 dB, gain 20.79 dB | -29.7 dB, 22.23 dB |
| sp, ss_hot | 6 ohm | least gain 12.95 dB at 10 GHz, S11 -9.41 dB, mu 1.224 | 13.71 dB, -9.55 dB, 1.224 |
| nf, ss_hot | 6 ohm | NF 10.67 dB greatest, 4.74 / 5.26 / 10.67 dB at 10 / 14 / 18 GHz | 10.53 dB, 4.33 / 5.12 / 10.53 dB |

In the main bench the residual is now a tone near 17 GHz that falls from
0.50 to 0.15 mV over 0.5 ns (Q about 22). Even the 6 ohm stopper misses the
specification's 13 dB of least gain at ss_hot and costs 0.14 dB of NF at
18 GHz (0.41 dB at 10 GHz), so nothing was drawn and lna_gain is unchanged.
The stopper gains 5.6 to 6.4 dB of ring-down at every corner and still
misses -40 dB at all four. The sp and nf benches were not run at tt, ss_cold
or ff_cold with the stopper, and the crossing was not run.

Attempt 3 shows what the chain could do with better reverse isolation in
its cascodes. Without it, a chain that meets the row must run its first two
tanks apart, as the plan had them (LD1 near 15.5 GHz), and that costs the
10 GHz edge several dB at ss_hot. A stopper in the gain stages (attempt 5)
removes the 11 GHz mode but leaves the 17 GHz one on LD3, so a fix at
ff_cold must damp stage B's tank as well. Damping both (attempt 5c) meets
the row in the scratch deck but takes the least gain at ss_hot well under
13 dB. The row stays missed. The larger tap
capacitors below moved the main bench to -29.7 dB at ff_cold.

## Least gain with fast passives

At the crossing of slow MOS with fast passives (ss_hot_bcs: 85 C, 1.08 V,
res, cap and hbt at bcs), the least gain was 12.25 dB at 10 GHz
(`signoff sim signoff/extra/crossings.toml sp --corner ss_hot_bcs --samples 0`).
The search ends at code 0 there, because the reference resistor is low, but
the replica still meets the reference (99.76 uA) and every stage current is
within 0.1 % of ss_hot (stage 1 4.98 mA, gain stages 6.69 mA, follower
6.20 mA), so the bias is not the cause. With the scratch deck at ss_hot we
moved one kind of passive at a time:

| change from ss_hot | least gain |
|---|---|
| none (res and cap at wcs) | 13.71 dB |
| resistors at bcs, code 0 | 13.69 dB |
| MIM at bcs | 12.19 dB |
| MIM at bcs, tap capacitors of lna_top at the wcs value | 13.08 dB |
| MIM at bcs, MIM inside the cells at the wcs value | 12.82 dB |

The 20 % swing of the MIM between wcs and bcs is the cause, and the tap
capacitors carry most of it. The 10 GHz edge sits on the skirt of the
11 GHz peak, where the gain moves 10 dB per GHz, and the supply route and
tap take part in the tuning there. The retune at ss_hot used MIM at wcs, so
the 16 pF taps were 17.6 pF during the search and only 14.4 pF at bcs.

We sized the low-loss tap capacitor for the low corner instead, with the
tanks unchanged (scratch deck, extracted, least gain in dB):

| tap capacitor | ss_hot | ss_hot_bcs | ring-down ff_cold, predicted |
|---|---|---|---|
| 73 x 73 um, m=2 (16 pF) | 13.71 | 12.25 | -28.8 dB |
| 78 x 78 um, m=2 | 13.75 | 12.85 | -29.0 dB |
| 80 x 80 um, m=2 (19 pF, adopted) | 13.71 | 13.04 | -28.8 dB |
| 82 x 82 um, m=2 | 13.68 | 13.22 | -28.5 dB |
| 73 x 73 um, m=3 (24 pF) | 13.60 | 13.72 | -27.2 dB |

A larger damper branch (m=2 or m=3 on xcdtap) gave nothing at bcs. A search
of the tanks from the 82 um taps (2 rounds of 16) found no set that held
13.71 dB at ss_hot, so 80 um was taken. It meets the specification's 13 dB
at ss_hot_bcs by 0.04 dB. The predicted ring-down at ss_hot is 1.6 dB worse
(-32.6 against -34.2 dB), while the worst corner, ff_cold, is unchanged.

### Figures with the 19 pF taps

Extracted core (lna_bias and lna_cmp as schematics), from
`signoff sim signoff/lna.toml sp --corner CORNER --samples 0`, the nf and
main benches in the same way, and
`signoff sim signoff/extra/crossings.toml sp --corner ss_hot_bcs --samples 0`.

| corner | least gain | gain at 10 / 14 / 18 GHz | S11 worst | mu | mu in the band | NF, greatest | main gain | ring-down |
|---|---|---|---|---|---|---|---|---|
| tt | 17.87 dB at 15.6 GHz | 18.25 / 20.62 / 19.71 dB | -9.52 dB | 1.235 | 1.489 | 7.87 dB | 20.04 dB | -32.8 dB |
| ss_hot | 13.71 dB at 18 GHz | 14.21 / 16.75 / 13.71 dB | -9.55 dB | 1.224 | 1.557 | 10.53 dB | 16.06 dB | -32.3 dB |
| ss_cold | 17.44 dB at 15.5 GHz | 19.00 / 20.01 / 19.23 dB | -9.61 dB | 1.231 | 1.442 | 7.28 dB | 19.40 dB | -30.6 dB |
| ff_cold | 20.16 dB at 10 GHz | 20.79 / 22.80 / 23.53 dB | -10.12 dB | 1.243 | 1.403 | 6.08 dB | 22.23 dB | -29.7 dB |
| ss_hot_bcs | 13.04 dB at 10 GHz | 13.04 / 16.60 / 13.89 dB | -9.67 dB | 1.225 | 1.553 | not run | not run | not run |

The stage currents do not change, since the taps carry no DC (sp bench at
tt: stage 1 4.95 mA, gain stages 6.73 mA each, follower 6.24 mA, bias block
3.63 mA). The trim bench gives 34.0 mW at tt
(`signoff sim signoff/lna.toml trim --corner tt --samples 0`).

Against the 16 pF taps, the least gain is unchanged at ss_hot and rises at
tt and ff_cold (17.68 and 19.82 dB before), but at ss_cold it falls from
18.61 to 17.44 dB, because the valley between the two peaks near 15.5 GHz
now sets it. The ring-down from the main bench moved as follows:

| corner | 16 pF taps | 19 pF taps |
|---|---|---|
| tt | -34.7 dB | -32.8 dB |
| ss_hot | -33.7 dB | -32.3 dB |
| ss_cold | -32.6 dB | -30.6 dB |
| ff_cold | -26.7 dB | -29.7 dB |

The worst corner gains 3.0 dB and the others lose 1.4 to 2.0 dB. Every
corner still misses the -40 dB of the specification.
