* whisper-ku LNA macro: leaf cells, T1, tanks, supply network and route estimates

* Route estimates, scaled together by route_scale (the supply target runs 0.5
* and 1.5). tank_route is the wire from each tank node to its inductor, which
* sits outside the drawn core.
.param route_scale=1 tank_route=30f

* Tank, series and transformer values. The model bench's block decks read
* the same parameters, so a change here moves the chain and the model
* together. inductor_q sets the Q of every inductor and of T1 (10 in every
* bench of the limits; make stability runs 7 and 20).
.param inductor_q=10
.param l_series=0.383n t1_l1=0.13425n t1_l2=0.537n t1_k=0.85
.param ld1=0.652n ld2=1.184n ld3=0.207n
.param ls2=0.960n lo=0.691n
* tank dampers, rppd 1 um wide (about 264 ohm a micron of length)
.param rd1_l=12.8u rd2_l=2.9u rd3_l=4.9u

.subckt lna_top VDD VSS RFIN RFOUT IREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* input stage and T1
xin vdd1 VSS RFIN src1 drn1 cas1 out1 vb1 lna_in
* L1 from M1's drain to M2's source, L2 from M1's source to ground, wound
* so that the drain current enters L1 undotted and L2 dotted and M opposes.
* xls, a series inductance between M1's drain and L1, is tuned together
* with T1 for the match and the gain.
xls drn1 drn1s ind_lumped l={l_series} q={inductor_q}
xt1 drn1s cas1 src1 VSS xfmr_lumped l1={t1_l1} l2={t1_l2} k={t1_k} q={inductor_q}
xld1 vdd1 out1 ind_lumped l={ld1} q={inductor_q}
xrd1 out1 vdd1 VSS rppd w=1u l={rd1_l} b=0

* stagger-tuned gain stages. LS2 splits stage A's tank node from stage B's
* input, so that each capacitance sees only part of the other.
xga vdda VSS out1 out2 vb2 lna_gain
xld2 vdda out2 ind_lumped l={ld2} q={inductor_q}
xrd2 out2 vdda VSS rppd w=1u l={rd2_l} b=0
xls2 out2 in_b ind_lumped l={ls2} q={inductor_q}
xgb vddb VSS in_b out3 vb3 lna_gain
xld3 vddb out3 ind_lumped l={ld3} q={inductor_q}
xrd3 out3 vddb VSS rppd w=1u l={rd3_l} b=0

* output follower, on a supply branch of its own. LO peaks the follower's
* source into the mixer's 150 fF near the top of the band.
xsf vddf VSS out3 sf_out vb4 lna_sf
xlo sf_out RFOUT ind_lumped l={lo} q={inductor_q}

* tank route estimates
ctank1 out1 VSS {tank_route}
ctank2 out2 VSS {tank_route}
ctank3 out3 VSS {tank_route}

* bias, replica and comparator
xbias VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF vb1 vb2 vb3 vb4 irep lna_bias
xcmp VDD VSS irep IREF CLK CMP lna_cmp

* supply decoupling: 30 pF of MIM holds VDD at RF ground for the tanks, and
* a damped 30 pF branch takes the Q out of the bond wire's resonance with it
xcdec1 VDD VSS cap_cmim w=70u l=70u
xcdec2 VDD VSS cap_cmim w=70u l=70u
xcdec3 VDD VSS cap_cmim w=70u l=70u
xcdec4 VDD VSS cap_cmim w=70u l=70u
xcdamp1 VDD damp cap_cmim w=70u l=70u
xcdamp2 VDD damp cap_cmim w=70u l=70u
xcdamp3 VDD damp cap_cmim w=70u l=70u
xcdamp4 VDD damp cap_cmim w=70u l=70u
xrdamp damp VSS VSS rppd w=40u l=0.5u b=0

* Supply route estimates from the decoupling node to each stage's tap. Each
* tap has 19 pF of low-loss MIM and, in a branch of its own, 8 pF behind about
* 3 ohm that damps the route's resonance below the band. The damper is never
* in series with the tap capacitor, because it would then sit in the tank's
* current path. A 3 pF tap capacitor left the damper carrying the band and
* cost 7 dB at 14 GHz.
* The tap capacitance also sets the gain at the 10 GHz edge. 16 pF lost
* 1.5 dB there with the MIM at its low corner, so the tap is sized for it.
lroute1 VDD route1 {50p*route_scale}
rroute1 route1 vdd1 {0.1*route_scale}
xctap1 vdd1 VSS cap_cmim w=80u l=80u m=2
xcdtap1 vdd1 dtap1 cap_cmim w=73u l=73u
xrdtap1 dtap1 VSS VSS rppd w=40u l=0.5u b=0

lroutea VDD routea {50p*route_scale}
rroutea routea vdda {0.1*route_scale}
xctapa vdda VSS cap_cmim w=80u l=80u m=2
xcdtapa vdda dtapa cap_cmim w=73u l=73u
xrdtapa dtapa VSS VSS rppd w=40u l=0.5u b=0

lrouteb VDD routeb {50p*route_scale}
rrouteb routeb vddb {0.1*route_scale}
xctapb vddb VSS cap_cmim w=80u l=80u m=2
xcdtapb vddb dtapb cap_cmim w=73u l=73u
xrdtapb dtapb VSS VSS rppd w=40u l=0.5u b=0

lroutef VDD routef {50p*route_scale}
rroutef routef vddf {0.1*route_scale}
xctapf vddf VSS cap_cmim w=80u l=80u m=2
xcdtapf vddf dtapf cap_cmim w=73u l=73u
xrdtapf dtapf VSS VSS rppd w=40u l=0.5u b=0

.ends lna_top
