v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source-follower output into the mixer (RFOUT), 5 mA} -400 -420 0 0 0.4 0.4 {}
T {M7: 150 um, 38 uA/um, as 30 copies so that the RF model's
gate resistance (40 ohm an instance) falls to 1.3 ohm.
Kept small because its input loads stage B's tank. Its VGS
sets RFOUT, about VDD - 0.76 V at ss_cold.} 60 -220 0 0 0.25 0.25 {}
T {M8: 225 um (9 copies), 25 uA/um at 5.7 mA. Its drain is most
of the load on RFOUT, so it is no wider than headroom needs.
Master on VB: w=17.5u ng=7 (seven 2.5 um fingers).} 60 -20 0 0 0.25 0.25 {}
T {R1: gate stopper, 3.3 ohm (rppd holds it within 10 %). A
larger stopper lifts the input conductance only near the top
of the band, where stage B's tank pays for it: 6.7 ohm with
350 ohm in R3 gave 0.3 dB less at 18 GHz (chain, tt).} -380 -275 0 0 0.25 0.25 {}
T {R3: 280 ohm from the gate to VDD, where LD3 holds the gate,
so it carries no DC. Into a capacitive load the follower's
input conductance is negative from 1 GHz up (-2.9 mS at
18 GHz, ff_cold). R3 keeps Re(Y) at IN above +0.5 mS from
1 to 40 GHz at every corner, with or without an LO inductor
at the output. rppd, because rhigh moves 15 % when cold.} -380 -140 0 0 0.25 0.25 {}
T {R2, C1: M8's Cgd would otherwise feed RFOUT to its gate and
cost 0.8 dB at 10 GHz, so the gate is decoupled here. C1 is
four 30 um plates, the largest the kit's MIM allows (5.5 pF).} -380 60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=VB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -160 0 0 {name=M7 l=0.13u w=5u ng=2 m=30 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=p6 lab=G}
C {devices/lab_pin.sym} 20 -190 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p8 lab=OUT}
C {devices/lab_pin.sym} 20 -160 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M8 l=0.13u w=25u ng=10 m=9 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=GS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p11 lab=OUT}
C {devices/lab_pin.sym} 20 30 0 1 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 -180 0 0 {name=R1 w=60e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -210 0 0 {name=p14 lab=IN}
C {devices/lab_pin.sym} -200 -150 0 0 {name=p15 lab=G}
C {sg13g2_pr/rppd.sym} -200 120 0 0 {name=R2 w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 90 0 0 {name=p16 lab=VB}
C {devices/lab_pin.sym} -200 150 0 0 {name=p17 lab=GS}
C {sg13g2_pr/cap_cmim.sym} -100 120 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -100 90 0 0 {name=p18 lab=GS}
C {devices/lab_pin.sym} -100 150 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 5 0 0 {name=R3 w=2e-6 l=1.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -25 0 0 {name=p20 lab=VDD}
C {devices/lab_pin.sym} -200 35 0 0 {name=p21 lab=G}
