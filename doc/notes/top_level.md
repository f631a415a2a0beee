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
| tap capacitor, each tap | xctap | cap_cmim 73 x 73 um, m=2 (16 pF) |
| tap damper, each tap | xcdtap with xrdtap | cap_cmim 73 x 73 um (8 pF) in series with rppd 40 x 0.5 um (about 3 ohm) |
| tank route | ctank1 to ctank3 on out1, out2, out3 | tank_route, 30 fF |
| gate estimates | CE1, CE3, CE7 in the leaf cells | 20 % of the gate capacitance of M1, M3 and M7 |
| in-cell wire estimates | leaf cells | 5 to 10 fF, as before |

The route resonates with the 24 pF of each tap near 5 GHz (computed), below
the band. With the routes scaled, from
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
