v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inductively loaded cascode gain stage, used as stage A (LD2) and stage B (LD3), 7 mA each} -400 -420 0 0 0.4 0.4 {}
T {The kit's RF model puts 40 ohm of gate resistance in every
instance, so M3 and M4 are copies of two 2 um fingers.} -400 -380 0 0 0.3 0.3 {}
T {M3: 112 um (28 copies) at 6.3 mA in both stages, 56 uA/um.
The density is lower than the first cut's 88 uA/um so that VDSAT
leaves 50 mV at ss_cold, which costs less gain than a wider M4
on the tank. Master on VB: w=4u ng=2 (one copy).} 60 -20 0 0 0.25 0.25 {}
T {M4: 176 um (44 copies), because its VGS sets M3's VDS at 1.08 V.
At 32 copies M3 sat 13 mV below VDSAT at ss_cold. Its drain is
the largest capacitance on the tank, so it is no wider.} 60 -200 0 0 0.25 0.25 {}
T {C1: 3.0 pF, about fifteen times M3's input. The 1.84 pF
of the first cut cost 0.2 dB at ss_hot.} -380 -110 0 0 0.25 0.25 {}
T {R1: about 33 kohm, bias feed only.} -380 80 0 0 0.25 0.25 {}
T {R2, C2: the cascode gate is decoupled on the cell (3.75 pF), and R2
damps supply ringing through the bond wire. With 0.6 pF
stage A lost 0.9 dB at 10 GHz.} -380 -280 0 0 0.25 0.25 {}
T {wire estimates} 300 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -340 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=VB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=28 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p6 lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -160 0 0 {name=M4 l=0.13u w=4u ng=2 m=44 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=p10 lab=CG}
C {devices/lab_pin.sym} 20 -190 0 1 {name=p11 lab=OUT}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p12 lab=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -60 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -90 0 0 {name=p14 lab=IN}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p15 lab=G}
C {sg13g2_pr/rhigh.sym} -200 120 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 90 0 0 {name=p16 lab=VB}
C {devices/lab_pin.sym} -200 150 0 0 {name=p17 lab=G}
C {sg13g2_pr/rppd.sym} -200 -220 0 0 {name=R2 w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -250 0 0 {name=p18 lab=VDD}
C {devices/lab_pin.sym} -200 -190 0 0 {name=p19 lab=CG}
C {sg13g2_pr/cap_cmim.sym} -100 -220 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -250 0 0 {name=p20 lab=CG}
C {devices/lab_pin.sym} -100 -190 0 0 {name=p21 lab=VSS}
C {devices/capa.sym} 300 -240 0 0 {name=C3 m=1 value=10f}
C {devices/lab_pin.sym} 300 -270 0 0 {name=p22 lab=OUT}
C {devices/lab_pin.sym} 300 -210 0 0 {name=p23 lab=VSS}
C {devices/capa.sym} 380 -240 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 380 -270 0 0 {name=p24 lab=X}
C {devices/lab_pin.sym} 380 -210 0 0 {name=p25 lab=VSS}
C {devices/capa.sym} 460 -240 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 460 -270 0 0 {name=p26 lab=G}
C {devices/lab_pin.sym} 460 -210 0 0 {name=p27 lab=VSS}
C {devices/capa.sym} 540 -240 0 0 {name=CE3 m=1 value=44f}
C {devices/lab_pin.sym} 540 -270 0 0 {name=p28 lab=G}
C {devices/lab_pin.sym} 540 -210 0 0 {name=p29 lab=VSS}
T {CE3: estimate of the extra gate capacitance of the drawn M3,
20 % of its 220 fF at tt (sp prints the ratio).
Removed once the cell is drawn.} 520 -180 0 0 0.25 0.25 {}
