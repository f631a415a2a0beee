# Drawn core: lna_in, lna_gain and lna_sf

The three RF cells are drawn in Magic, one Tcl script a cell in layout/. Each
script places the kit's generators (sg13g2::sg13_lv_nmos, cap_cmim, rppd and
rhigh) and paints every strap, via and pin by hand. `make layout` runs the
scripts in batch, each in a fresh folder under build/layout/magic/, and then
layout/resistor_layers.py adds EXTBlock (and the implants where missing) over
every rppd and rhigh, because Magic's GDS leaves them out and LVS then finds no
resistor. The patched GDS in build/layout/ is what the configurations name.
T1 and the three tanks stay lumped in lna_top.spice with their route
estimates, so each cell brings its tank, transformer and supply nodes out as
labelled ports.

The device sizes and counts sit at the top of each script as variables
(unit finger width, fingers a copy, copies), so a resize is a one-line change.

## How a row is drawn

Every repeated MOS is a row of separate `m 1` copies placed side by side,
0.6 um apart, with the gate contacts on top only (`botc 0`). In each row:

- the sources are pulled down on metal1 to a metal1 bus under the row (2 um,
  3 um in lna_in), shared by every copy;
- the drains take via2 on the generator's metal2 stripes to a metal3 strap
  over the row, doubled on metal4 through via3;
- a metal1 strip joins the gate pads of a copy, and a metal2 strap (1.5 um)
  over the pads joins the whole row, fed from one end.

A cascode is two rows. The upper row's source bus lies above the lower row's
gate strap, and a metal3 plate from the lower drain strap reaches over the gate
strap to that bus, with via1 and via2 along it. Source-side via1 and metal2
are left off (`viasrc 0`), because on the follower they doubled the drain to
source coupling (OUT to VSS went from 120 to 71 fF with 14 copies of M8)
and carried no current.

The generator puts its drains on diffusions 0, 2, ... of a copy, so a copy
with an odd finger count has one drain at its outer end. That is harmless
where the drain is not a tank node, but on lna_in's M2 the drain is OUT. M2
is therefore drawn with 4 fingers a copy and `mos_row ... inner`, which swaps
the roles: the generator's S diffusions (1 and 3) take the via2 and the drain
strap, its D diffusions (0, 2 and 4) go down to the CAS bus, and `viadrn 0`
leaves the metal2 off them. Every OUT diffusion is then shared by two fingers.

lna_gain's rows do the same with 2 fingers a copy. Each copy is drawn source,
drain, source, so the drain is the middle diffusion that both fingers share.
The generator calls the outer diffusions drains, so that script turns its
drain vias off (`viadrn 0`) and takes the drain up through the source via on
the middle diffusion, and the outer ones go down to the bus.

Every cell sits in a substrate ring (psubdiff with contacts, metal1, 1.5 um)
that is VSS. The MOS copies have no guard ring of their own and the resistors
are drawn with `guard 0`, so their bodies are the substrate inside the ring.

The kit's MIM generator stops at 30 um a side, so every MIM of the schematics
is four plates (`nx 2 ny 2`), and the schematics give the same device as
`m=4` of the unit. The generator joins the plates down each column only, so
each script joins the two columns across the middle on metal5 and TopMetal1.
A top plate leaves on TopMetal1 (3 um) to a TopVia1 pad clear of the plate and
a stack down to metal2; a bottom plate leaves on metal5 to a stack that lands
away from the plate.

## Cells

| cell | contents as drawn | area (um2) | DRC | LVS |
|---|---|---|---|---|
| lna_in | M1 20 x (5 x 1.875 um), M2 15 x (4 x 1.875 um), R1 rppd 0.5 x 10 um, R2 rppd 2 x 1 um, C1 4 x 18 um plates | 5599 | 0 errors | match |
| lna_gain | M3 28 x (2 x 2 um), M4 44 x (2 x 2 um), C1 4 x 22.5 um plates, R1 rhigh 0.5 x 10 um, R2 rppd 0.5 x 5 um, C2 4 x 25 um plates | 9180 | 0 errors | match |
| lna_sf | M7 30 x (2 x 2.5 um), M8 9 x (10 x 2.5 um, drains inside), R1 rppd 60 x 0.5 um, R3 rppd 2 x 1.9 um, R2 rppd 0.5 x 5 um, C1 4 x 30 um plates | 6374 | 0 errors | match |

The figures are from `signoff run signoff/NAME.toml` (extracted, tt, ss_hot
and ff_cold). Area is the cell's bounding box, most of it MIM.

In lna_in, M1 is one row of its 20 copies with the gate fed from the left end,
where R1 brings VB1 up the left side. M2 sits above it on its own source bus
(CAS), and both rows share one substrate ring. In lna_gain, M3 lies under M4,
R1 feeds M3's gate strap from the left and C1's bottom plate (G) comes down the
left edge to the same end; R2 and C2 feed M4's gate strap from the right. In
lna_sf, M8 lies under M7, R1 (60 um wide and 0.5 um long) lies along M7's gate
strap and feeds it over its whole length, R3 beyond R1's right end joins the
gate to the follower's drain strap, and R2 and C1 feed M8's gate from the
right, clear of both rows and of R1 and R3. M8 is a flipped row: its drains
are the inner diffusions of each copy and its sources the outer ones.

### Ports

| cell | ports, in the schematic's order | layer of each label |
|---|---|---|
| lna_in | VDD VSS RFIN SRC DRN1 CAS OUT VB1 | VDD, RFIN, SRC, CAS, VB1 on metal2; VSS on metal1 (ring); DRN1, OUT on metal4 |
| lna_gain | VDD VSS IN OUT VB | VDD, VB on metal2; VSS on metal1 (ring); IN on TopMetal1 (C1's top plate); OUT on metal4 |
| lna_sf | VDD VSS IN OUT VB | VDD on metal4; VSS on metal1 (ring); IN, VB on metal2; OUT on metal3 |

### Straps and stage currents

The stage currents are 5 mA (lna_in), 6.3 mA (lna_gain) and 5.7 mA (lna_sf). The drain
straps carry them on metal3 and metal4 together, 1.6 um (lna_in), 1.73 um
(lna_gain) and 2.23 um (lna_sf) tall, so the full current at the end of a strap
is 1.6 to 2.1 mA per um of each layer. lna_in's SRC and CAS buses are 3 um of
metal1 doubled on metal2. The follower's and gain stage's VSS buses join the
ring along their whole length. The kit's current-density limits were not
checked, and signoff does not check them.

## Block rows

Each cell has a configuration of kind analog (signoff/lna_in.toml,
lna_gain.toml, lna_sf.toml) with the corners tt, ss_hot and ff_cold and one
row on the block alone. Its bench feeds the block from a 50 ohm source through
a 100 pF DC block, biases it with the kit's master device of lna_bias (VB1,
the gain-stage master, VB4) from a bench current, and loads it with its next
stage: a second lna_gain, or stage A's schematic for lna_in, or 150 fF of MIM
for lna_sf. The tanks and T1 are left out and 5 nH chokes hold the nodes at
the supply instead, so the figure follows the cell's transconductance over
its capacitance and not the tuning of the lumped parts outside the core (the
first benches copied the tanks, and went stale at the first retune). lna_in's
SRC is grounded and DRN1 joins CAS. Each bench prints the supply current it
draws (idd_ma), so a stale bench current shows.

| row (bound) | netlist | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lna_in stage_gain (0.5 dB or more) | schematic | 2.93 | 1.52 | 3.97 |
| | extracted | 2.87 | 1.34 | 4.00 |
| lna_gain stage_gain (-2.5 dB or more) | schematic | 0.89 | -0.56 | 1.79 |
| | extracted | 0.87 | -0.70 | 1.91 |
| lna_sf follower_gain (-6.5 dB or more) | schematic | -4.12 | -4.74 | -3.60 |
| | extracted | -3.93 | -4.60 | -3.39 |

Every figure is Vout/Vin at 14 GHz in dB. Schematic figures come from
`signoff sim signoff/NAME.toml BENCH --corner C --schematic` on the leaf
schematics without their estimates, extracted ones from the same command
without `--schematic` (equal to `signoff run signoff/NAME.toml`). The bounds
were set 1.5 to 2 dB under the schematic at ss_hot at the first merged
sizes, and leave 1.0 to 1.9 dB at the final ones. The gain stage lost about
1 dB on the extracted netlist while its drains sat on the outer diffusions
(0.12, -1.50 and 1.21 dB at commit c5eed45). With the drains on the shared
ones it is within 0.15 dB of the schematic.
The lna_sf rows are from commit b3d2ff7, with the gate shunt R3 and the
flipped M8. The bench drives IN, so R1 and R3 divide the drive by 0.1 dB.

## Extracted wiring capacitance

Capacitance per net, the sum of every net-to-net line of
`signoff extract signoff/NAME.toml NAME` (extracted, Magic's C only):

| cell | net | total (fF) | largest parts (fF) |
|---|---|---|---|
| lna_in | RFIN | 38.6 | VSS 14.1, DRN1 12.8, SRC 8.0 |
| | DRN1 | 56.3 | SRC 36.7, RFIN 12.8, VSS 5.5 |
| | SRC | 60.0 | DRN1 36.7, VSS 15.3, RFIN 8.0 |
| | CAS | 38.5 | OUT 21.2, VSS 7.9, CG 5.5 |
| | OUT | 32.2 | CAS 21.2, CG 7.2, VSS 3.0 |
| lna_gain | X | 101.1 | OUT 37.7, VSS 37.0, G 16.8 |
| | G | 67.1 | VSS 41.3, X 16.8, IN 8.8 |
| | OUT | 56.9 | X 37.7, CG 12.2, VSS 7.0 |
| | IN | 16.3 | G 8.8, VSS 6.3 |
| lna_sf | OUT | 106.3 | VSS 49.2, VDD 32.3, GS 20.1 |
| | G | 44.2 | VSS 17.2, VDD 13.0, IN 7.4 |
| | IN | 20.8 | VSS 11.0, G 7.4 |

The schematics carried 5 to 10 fF a net as estimates. Most of the extracted
figure is the coupling between the drain and source columns inside each
fingered device (metal1 and the drain stripes 0.25 um apart), which the
schematic's pre_layout=1 only partly stood for. The wiring totals
(CELL.wiring_fF) are 171 fF (lna_in), 222 fF (lna_gain) and 216 fF (lna_sf).
Each resistor's body comes out as a node of its own (an `Rfloat` line to
ground), so its 1 to 6 fF to the substrate and to the nets nearby reach
neither end of the resistor.

### OUT and CAS before and after M2's redraw

Up to commit c5eed45, M2 was 12 copies of 5 fingers, each with one outer
drain diffusion on OUT. The table compares that layout with the redrawn one
(15 copies of 4 fingers, the same 60 fingers of 1.875 um). The net sums are
the Cw lines of build/extracted/lna_in.spice, and the diffusion figures are
one copy's, from build/extracted/lna_in.grouped.spice, both written by
`make all`. The last row is the whole small-signal capacitance at OUT of the
biased stage: a deck kept out of the project, run with `signoff sim CONFIG
cout --corner tt` on the extracted cell, holds M1 at 5 mA by a bisection on
VB1, puts OUT on an ideal 5 nH choke to VDD, joins DRN1 to CAS, grounds SRC
and AC-grounds RFIN, and takes Im(Y)/ω at 14 GHz with the choke's own
admittance taken out (left in, it lowers every figure by 25.8 fF).

| figure | c5eed45, M2 12 x (5 x 1.875 um) | M2 15 x (4 x 1.875 um) |
|---|---|---|
| OUT, net-to-net (fF) | 33.5 | 32.2 |
| CAS, net-to-net (fF) | 37.4 | 38.5 |
| M2 drain (OUT) of one copy, area and perimeter | 2.07 um2, 13.48 um | 1.43 um2, 9.04 um |
| the same over every copy | 24.8 um2, 161.8 um | 21.4 um2, 135.6 um |
| M2 source (CAS) of one copy | 2.07 um2, 13.48 um | 1.99 um2, 13.40 um |
| whole capacitance at OUT, tt (fF) | 89.7 | 86.4 |

OUT loses 3.4 fF in all, 1.3 fF of it wiring and the rest in M2's drain
junction. CAS gains 1.1 fF of wiring and 5.1 um2 of source diffusion over
the whole device (29.9 against 24.8 um2), because every copy now has three
source diffusions, two of them outer. The block row moved up by 0.04 to
0.06 dB (extracted stage_gain 2.81, 1.28 and 3.96 dB at c5eed45 against
2.87, 1.34 and 4.00 dB at tt, ss_hot and ff_cold, the in_block bench on each
extracted cell). The DC operating point is unchanged, since M2's width is.

### Gain-stage drains on the shared diffusions

Up to commit c5eed45 the gain stage's rows put the drains on the outer
diffusions of every copy (drain, source, drain), so OUT carried 88 unshared
drain diffusions of M4 and X 56 of M3. The redraw at commit 112f234 draws
every copy source, drain, source. X then carries M4's outer sources in place
of M3's outer drains, and because M4 has 44 copies against M3's 28, X gains a
little while OUT loses 29 fF.

| node | figure | c5eed45, drains outer | 112f234, drains shared |
|---|---|---|---|
| OUT | net-to-net C lines summed | 63.4 fF | 56.9 fF |
| OUT | M4 drain, area and perimeter a copy | 1.36 um2, 9.36 um | 0.76 um2, 4.76 um |
| OUT | whole capacitance of the biased stage | 160.2 fF | 131.1 fF |
| OUT | whole conductance of the biased stage | 0.367 mS | 0.012 mS |
| X | net-to-net C lines summed | 99.7 fF | 101.1 fF |
| X | M3 drain, area and perimeter a copy | 1.36 um2, 9.36 um | 0.76 um2, 4.76 um |
| X | M4 source, area and perimeter a copy | 0.76 um2, 4.76 um | 1.36 um2, 9.36 um |
| X | whole capacitance of the biased stage | 421.3 fF | 437.0 fF |

The net-to-net lines come from build/extracted/lna_gain.spice and the
diffusions from build/extracted/lna_gain.grouped.spice, both written by
`make all` at each commit. The whole figures come from a small ngspice deck
on the grouped netlist at tt (1.2 V, 27 C), which is not kept. VB is set by
a bisection of 40 steps so that the stage draws 6.6 mA, OUT is held at VDD by
an ideal 5 nH choke, CG is fed from VDD through R2 as in the cell and IN is
held at ground by a 0 V source. A 1 A AC current goes into OUT, and then into
X (brought out as a port of a copy of the netlist), and the capacitance is
Im(Y)/omega at 14 GHz with the choke's susceptance taken out of Y at OUT.
Leaving M4's diffusion areas and perimeters at zero, so that the kit's model
computes its own for two fingers, gives the redrawn figures exactly. Most of
the conductance at OUT came with the larger drain junction (M4's junctions
swapped alone in the c5eed45 netlist take it to 0.070 mS), so the tank loses
less as well.

The tanks were not retuned for the 29 fF. The sp bench on the macro
(`signoff sim signoff/lna.toml sp --corner tt,ss_hot`) gave a least gain of
17.10 dB at tt and 11.61 dB at ss_hot at c5eed45, both at 18 GHz, and 15.83
and 11.52 dB at 112f234, both at 10 GHz, with the greatest S11 going from
-7.30 to -6.90 dB at tt and from -7.00 to -6.74 dB at ss_hot.

## What extraction gives the RF devices

The extracted netlist has one line a finger, for example
`sg13_lv_nmos w=1.88u l=0.13u pre_layout=0 rfmode=1` for M1, and ng is not
kept. signoff adds pre_layout=0 to every MOS and rfmode=1 where the
schematic's device is an RF one, so every RF finger keeps rfmode=1.

| device | schematic | extracted netlist |
|---|---|---|
| M1 | 20 instances, ng=5, w=9.375u, pre_layout=1 | 100 lines of w=1.88u (ext2spice rounds 1.875), pre_layout=0, rfmode=1 |
| M2 | 15 instances, ng=4, w=7.5u | 60 lines of w=1.88u |
| M3, M4 | 28 and 44 instances, ng=2, w=4u | 56 and 88 lines of w=2u |
| M7, M8 | 30 instances ng=2 and 9 instances ng=10, w=5u and 25u | 60 and 90 lines of w=2.5u |

The RF model's gate resistance has a fixed part of about 40 ohm an instance
(rgo = 40 in the kit's parameters), so splitting into single fingers divides
it by the finger count. pre_layout=0 also drops the model's own estimate of
layout capacitance, which Magic's wiring capacitance then stands in for. A
small ngspice deck of each device alone (model, tt, VGS 0.5 V, VDS 0.6 V,
14 GHz) gives:

| device | form | Re(Zgate) (ohm) | Cgg (fF) | extracted wiring on the gate net (fF) |
|---|---|---|---|---|
| M1 | schematic, 20 x ng=5, pre_layout=1 | 3.00 | 246 | |
| | extracted, 100 x ng=1, pre_layout=0 | 2.00 | 205 | 38.6 (RFIN) |
| M3 | schematic, 28 x ng=2 | 3.95 | 175 | |
| | extracted, 56 x ng=1 | 3.39 | 121 | 68.0 (G), 39.3 of it to VSS through C1's bottom plate |
| M7 | schematic, 30 x ng=2 | 3.22 | 226 | |
| | extracted, 60 x ng=1 | 2.67 | 157 | 42.9 (G) |

So the extracted devices carry 17 to 31 % less intrinsic gate capacitance
than the schematic's, and the wiring brings M1's total back to the
schematic's figure (244 against 246 fF). The schematic estimate of 20 % more
gate capacitance on the drawn M1, M3 and M7 (CE1, CE3 and CE7, now removed)
is not what this extraction gives: for M1 it is 55 fF too much.

The rows above are single fingers. The benches now read the fingers grouped
back into the copies as drawn (layout/group_fingers.py, run by make
extracted): each group of fingers between the same nets is split into
copies by counting its outer diffusions, two to a copy, and written as one
device of w, ng and m with the copy's diffusion areas and perimeters. The
RF model then sees each instance's 40 ohm as drawn (2 ohm for M1's 20
copies), and tests/test_drawn_devices.py checks that every cell's grouped
netlist holds the schematic's devices. The drawn cells' own configurations
read the same grouped netlists.

## The whole circuit on the extracted core

lna.toml gives the three cells their layout and `parasitics = "c"`, so every
bench of the macro simulates their extracted netlists. lna_bias and lna_cmp
are still schematics. The sp bench (`signoff sim signoff/lna.toml sp --corner
C`, with `--schematic` for the schematic rows) gave, at the chain's final
sizes:

| netlist of the core | corner | least gain (dB) | gain at 10, 14, 18 GHz (dB) | greatest S11, 11 to 17 GHz (dB) | S11 at 10, 18 GHz (dB) | mu | flatness (dB) |
|---|---|---|---|---|---|---|---|
| schematic with the wire and gate estimates | tt | 12.38 | 12.38, 14.63, 12.85 | -10.49 | -9.11, -17.54 | 1.291 | 2.38 |
| schematic without estimates | tt | 9.43 | 9.43, 15.61, 15.52 | -9.55 | -8.28, -16.16 | 1.343 | 6.39 |
| extracted | tt | 13.15 | 13.15, 17.61, 22.29 | -8.66 | -7.50, -8.73 | 1.229 | 9.14 |
| extracted | ss_hot | 9.88 | 9.88, 14.46, 17.53 | -8.86 | -7.68, -8.16 | 1.222 | 7.85 |

The first row is the RF chain as tuned (its branch, with CE1, CE3, CE7, the
wire estimates and the tank route estimates), the second the same leaf
schematics with the wire and gate estimates dropped and the MIMs split into
four plates, the third and fourth the drawn core. On the extracted core the
least gain at tt is 0.8 dB higher than the tuned schematic's and meets the
specification's 13 dB by 0.15 dB, and S11 and mu hold. The gain now sits at
the top of the band (22.3 dB at 18 GHz against 13.2 dB at 10 GHz), because the
extracted core carries less capacitance at the tank nodes than the estimates
stood for, so the tanks resonate higher. At ss_hot the least gain is 9.88 dB
(the tuned schematic gave 8.49 dB), so the gain row still fails there. S11
loses about 1.8 dB at tt against the tuned schematic, with the worst point at
the 11 GHz edge and -8.7 dB at 18 GHz. The tanks and the input want retuning
on the extracted netlist rather than on the estimates.

The nf bench on the extracted core (`signoff sim signoff/lna.toml nf
--corner tt`) gives 5.45, 4.69 and 7.79 dB at 10, 14 and 18 GHz, against
6.07, 5.68 and 10.12 dB that the tuned schematic gives in the design notes of
the gain stages. The extracted core's NF is lower at 18 GHz because its gain
there is higher.

VDS - VDSAT of every RF device is the same on both netlists (M1 241 mV, M3
234 mV, M8 284 mV at tt), since the DC operating point does not see the
capacitance. signoff printed "met on the schematic" for the extracted runs,
although the run folder's cells.spice holds the three extracted netlists
("extracted by Magic") with lna_bias and lna_cmp as schematics.

Earlier in the work, with the first cut's sizes and tanks, the extracted core
gave 18.81 dB of least gain at tt and 13.52 dB at ss_hot, S11 of -8.92 and
-8.85 dB and mu of 1.133 and 1.130, against 18.38 dB, -10.45 dB and 1.221
for the schematic with its wire estimates at tt.

## Planted fault

tests/faults/follower_source_via_missing.patch leaves the via2 row out of the
follower's source bus in layout/lna_sf.tcl, so M7's sources float apart from
OUT. The [[fault]] entry in signoff/lna_sf.toml rebuilds with `make layout`
and expects lvs to fail. `signoff run signoff/lna_sf.toml` shows it caught:
"8 nets in the layout, 7 in the schematic; in the layout, port OUT lacks 1
sg13_lv_nmos source/drain".

## Design failures

| failure | cause | fix |
|---|---|---|
| The schematics' 36 to 60 um MIMs could not be drawn | Magic's cap_cmim generator stops at 30 um a side | Four plates in the layout, and `m=4` of the unit in the schematic (within 1 % of the old value) |
| LVS found two MIMs where four were drawn | The generator's array joins the plates down each column only | Both plates joined across the middle on metal5 and TopMetal1 |
| LVS found each resistor as two or more pieces with both ends on one net | The first resistor script put EXTBlock over GatPoly only, but Magic writes the body on PolyRes alone and GatPoly only under the heads | EXTBlock and the implant cover GatPoly and PolyRes together, 0.18 um wider |
| The second run of lna_sf drew over the first | `load -force` read the .mag left by the last run | Each cell runs in a fresh folder |
| 158 M1.b errors in lna_sf | The generator's gate pads of adjacent fingers sit 0.08 um apart | A metal1 strip joins the gate pads of each row |
| TV1.d errors at C1's top-plate stack | TopMetal1 and metal5 ended at the TopVia1 pad's edge | Both extend 0.5 um round the pad |
| Port VSS open | Its label box was wider than the ring's metal1 | Label inside the metal |
| lna_in: SRC shorted to VSS | M1's source bus touched the ring | M1's row raised by 2 um |
| lna_in: Sal.e errors | R1 lay across the ring | R1 runs up the left side inside it |
| M2.c1 errors at the corners of lna_in's CAS bus once M2 grew to 14 copies (first met on a trial before the retuned sizes were merged) | Magic's via1 cut array left less than the 0.05 um endcap at a corner, and the metal2 was no larger than the via area | Every via array gets its metals painted 0.1 um round the cuts; trials with 9 and 14 copies of M2, 23 of M1, 44 and 52 of M4 and 29 and 34 of M7 then passed DRC and LVS |
| The gain-stage bench had no operating point | IN floated between the DC block and C1 | A choke holds IN at the supply |
| The sp and nf benches voided their runs on the extracted core ("no such device or model name n.xdut.xin.xm1.nsg13_lv_nmos", "no such vector onoise_n.xdut.xin.xm1...") | They read the RF devices inside the drawn cells by their schematic names, and the extracted cells hold them finger by finger under Magic's names | sp reads each device's VDS - VDSAT from a probe unit set to its terminal voltages and its current from the lna_top inductor that feeds it (both within 1 mV and 0.6 % of the device readings on the schematic at tt), and nf writes only the contributions outside the core |
| The block benches failed their rows after the RF retune | They carried copies of the tanks, which the retune changed | Chokes in place of the tanks |

## Not done

- The gain row fails at ss_hot on the extracted core (9.88 dB against 13 dB),
  as it does on the tuned schematic, and S11 has 0.66 dB of margin at tt.
  The chain has not been retuned on the extracted netlist.
- sp on the extracted core was run at tt and ss_hot at the final sizes (and
  at every corner at the first cut's sizes), nf at tt only. The trim, main,
  startup and cmp benches have not been rerun on the extracted core.
- lna_bias and lna_cmp are not drawn, so the macro's configuration still
  simulates them as schematics.
- The current density of the straps has not been checked against the kit's
  rules.
