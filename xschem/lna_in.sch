v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage: M1 common source under M2 common gate. T1 and LD1 are placed in lna_top.} -480 -580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=7.5u ng=4 m=15 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lM2d lab=OUT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lM2g lab=CG}
C {devices/lab_pin.sym} 20 -270 0 1 {name=lM2s lab=CAS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lM2b lab=VSS}
T {M2: 15 x 7.5 um (ng=4, 1.875 um fingers), 112.5 um, 44 uA/um.
An even finger count puts OUT on the inner, shared diffusions and
CAS outside. 15 copies keep the gate resistance at 2.7 ohm.
Its VGS sets M1's VDS at 1.08 V, and at 56 um M1 sat 9 mV below
VDSAT at ss_hot. Wider still adds drain capacitance at OUT and
noise through the capacitance at CAS.} 200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=9.375u ng=5 m=20 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM1d lab=DRN1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1g lab=RFIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM1s lab=SRC}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM1b lab=VSS}
T {M1: 20 x 9.375 um (ng=5, 1.875 um fingers), 187.5 um for 5 mA.
The kit's RF model puts 40 ohm of gate resistance in every
instance whatever its finger count, so the width is split
into 20 copies (2 ohm). Cgd is about 0.78 fF/um against 0.64 fF/um of Cgs,
so a wider device adds more Miller shunt than it gains.
The VB1 master is a 1/20 copy: 9.375 um, ng=5, 250 uA,
with 44 ohm (20 times L2) in its source.} 200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -30 0 1 {name=lR1a lab=VB1}
C {devices/lab_pin.sym} -300 30 0 1 {name=lR1b lab=RFIN}
T {R1: 5.3 kohm gate bias feed,
no DC current} -460 50 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -380 0 0 {name=R2 w=2e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -410 0 1 {name=lR2a lab=VDD}
C {devices/lab_pin.sym} -300 -350 0 1 {name=lR2b lab=CG}
C {sg13g2_pr/cap_cmim.sym} -300 -240 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} -300 -270 0 1 {name=lC1a lab=CG}
C {devices/lab_pin.sym} -300 -210 0 1 {name=lC1b lab=VSS}
T {C1, R2: 1.9 pF (four 18 um plates) holds CG at AC ground on the cell.
R2 (160 ohm) keeps the supply's bond wire
out of the cascode gate.} -480 -180 0 0 0.3 0.3 {}
C {devices/iopin.sym} 600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 600 -480 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 600 -460 0 0 {name=p3 lab=RFIN}
C {devices/iopin.sym} 600 -440 0 0 {name=p4 lab=SRC}
C {devices/iopin.sym} 600 -420 0 0 {name=p5 lab=DRN1}
C {devices/iopin.sym} 600 -400 0 0 {name=p6 lab=CAS}
C {devices/opin.sym} 600 -380 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} 600 -360 0 0 {name=p8 lab=VB1}
