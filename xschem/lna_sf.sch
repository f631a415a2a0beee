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
T {R1: gate stopper, 3.3 ohm (rppd holds it within 10 %).
Driven from stage B's tank into a capacitive load, the follower
has negative input conductance (-2.7 mS at 14 GHz, ff_cold),
which stage B's tank loss outweighs. 4.4 ohm cost 0.8 dB at
ss_hot, and the response still rings down 37 dB in 1 ns at
ff_cold with 3.3 ohm.} -380 -280 0 0 0.25 0.25 {}
T {R2, C1: M8's Cgd would otherwise feed RFOUT to its gate and
cost 0.8 dB at 10 GHz, so the gate is decoupled here.} -380 60 0 0 0.25 0.25 {}
T {wire estimates} 300 -300 0 0 0.25 0.25 {}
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
C {sg13g2_pr/cap_cmim.sym} -100 120 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 90 0 0 {name=p18 lab=GS}
C {devices/lab_pin.sym} -100 150 0 0 {name=p19 lab=VSS}
C {devices/capa.sym} 300 -240 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 300 -270 0 0 {name=p20 lab=OUT}
C {devices/lab_pin.sym} 300 -210 0 0 {name=p21 lab=VSS}
C {devices/capa.sym} 380 -240 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 380 -270 0 0 {name=p22 lab=G}
C {devices/lab_pin.sym} 380 -210 0 0 {name=p23 lab=VSS}
C {devices/capa.sym} 460 -240 0 0 {name=CE7 m=1 value=52f}
C {devices/lab_pin.sym} 460 -270 0 0 {name=p24 lab=G}
C {devices/lab_pin.sym} 460 -210 0 0 {name=p25 lab=OUT}
T {CE7: estimate of the extra gate capacitance of the drawn M7,
20 % of its 262 fF at tt (sp prints the ratio). Removed
once the cell is drawn.} 440 -180 0 0 0.25 0.25 {}
