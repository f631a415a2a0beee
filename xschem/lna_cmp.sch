v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator: IREP against IREF on a reset node, StrongARM latch, SR latch} -200 -820 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -740 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -720 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -700 0 0 {name=p3 lab=IREP}
C {devices/iopin.sym} -300 -680 0 0 {name=p4 lab=IREF}
C {devices/ipin.sym} -300 -660 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -300 -640 0 0 {name=p6 lab=CMP}
T {Clock buffer and reset timing} -100 -700 0 0 0.4 0.4 {}
T {The reset of the comparison node starts at the falling edge, when the
search changes a bit, and ends once RC has run down to DL's threshold.
MNRC draws about 1 uA from the IREF diode, so the delay (about 250 ns
at tt) follows the bench reference and a MIM cap, not a resistor's corner.
MPRC recharges RC while the clock is high. DL to DL3 square the slow ramp.} -100 -660 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -60 -500 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l2 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 180 -500 0 1 {name=l3 sig_type=std_logic lab=CLKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MPCK1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=lPCK1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -560 0 1 {name=lBPCK1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MNCK1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=lNCK1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=lBNCK1 sig_type=std_logic lab=VSS}
N -20 -560 -40 -560 {}
N -40 -560 -40 -500 {}
N -40 -500 -40 -440 {}
N -40 -440 -20 -440 {}
N -60 -500 -40 -500 {}
N 20 -530 20 -500 {}
N 20 -500 20 -470 {}
N 20 -500 60 -500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -560 0 0 {name=MPCK2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -590 0 1 {name=lPCK2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -560 0 1 {name=lBPCK2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -440 0 0 {name=MNCK2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -410 0 1 {name=lNCK2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -440 0 1 {name=lBNCK2 sig_type=std_logic lab=VSS}
N 100 -560 80 -560 {}
N 80 -560 80 -500 {}
N 80 -500 80 -440 {}
N 80 -440 100 -440 {}
N 60 -500 80 -500 {}
N 140 -530 140 -500 {}
N 140 -500 140 -470 {}
N 140 -500 180 -500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MPDL w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -590 0 1 {name=lPDL sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -560 0 1 {name=lBPDL sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -440 0 0 {name=MNDL w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -410 0 1 {name=lNDL sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -440 0 1 {name=lBNDL sig_type=std_logic lab=VSS}
N 600 -560 580 -560 {}
N 580 -560 580 -500 {}
N 580 -500 580 -440 {}
N 580 -440 600 -440 {}
N 560 -500 580 -500 {}
N 640 -530 640 -500 {}
N 640 -500 640 -470 {}
N 640 -500 680 -500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -560 0 0 {name=MPDL2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -590 0 1 {name=lPDL2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -560 0 1 {name=lBPDL2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -440 0 0 {name=MNDL2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -410 0 1 {name=lNDL2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -440 0 1 {name=lBNDL2 sig_type=std_logic lab=VSS}
N 720 -560 700 -560 {}
N 700 -560 700 -500 {}
N 700 -500 700 -440 {}
N 700 -440 720 -440 {}
N 680 -500 700 -500 {}
N 760 -530 760 -500 {}
N 760 -500 760 -470 {}
N 760 -500 800 -500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -560 0 0 {name=MPDL3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -590 0 1 {name=lPDL3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -560 0 1 {name=lBPDL3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -440 0 0 {name=MNDL3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -410 0 1 {name=lNDL3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -440 0 1 {name=lBNDL3 sig_type=std_logic lab=VSS}
N 840 -560 820 -560 {}
N 820 -560 820 -500 {}
N 820 -500 820 -440 {}
N 820 -440 840 -440 {}
N 800 -500 820 -500 {}
N 880 -530 880 -500 {}
N 880 -500 880 -470 {}
N 880 -500 920 -500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 -515 0 0 {name=MPRS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1410 -545 0 1 {name=lPRS1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 -515 0 1 {name=lBPRS1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 -395 0 0 {name=MNRS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1410 -365 0 1 {name=lNRS1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1410 -395 0 1 {name=lBNRS1 sig_type=std_logic lab=VSS}
N 1370 -515 1350 -515 {}
N 1350 -515 1350 -455 {}
N 1350 -455 1350 -395 {}
N 1350 -395 1370 -395 {}
N 1330 -455 1350 -455 {}
N 1410 -485 1410 -455 {}
N 1410 -455 1410 -425 {}
N 1410 -455 1450 -455 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1510 -515 0 0 {name=MPRS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 -545 0 1 {name=lPRS2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1530 -515 0 1 {name=lBPRS2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 -395 0 0 {name=MNRS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 -365 0 1 {name=lNRS2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1530 -395 0 1 {name=lBNRS2 sig_type=std_logic lab=VSS}
N 1490 -515 1470 -515 {}
N 1470 -515 1470 -455 {}
N 1470 -455 1470 -395 {}
N 1470 -395 1490 -395 {}
N 1450 -455 1470 -455 {}
N 1530 -485 1530 -455 {}
N 1530 -455 1530 -425 {}
N 1530 -455 1570 -455 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 40 0 0 {name=MPO w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 10 0 1 {name=lPO sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 40 0 1 {name=lBPO sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 160 0 0 {name=MNO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 190 0 1 {name=lNO sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 160 0 1 {name=lBNO sig_type=std_logic lab=VSS}
N 2280 40 2260 40 {}
N 2260 40 2260 100 {}
N 2260 100 2260 160 {}
N 2260 160 2280 160 {}
N 2240 100 2260 100 {}
N 2320 70 2320 100 {}
N 2320 100 2320 130 {}
N 2320 100 2360 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MPRC w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l6 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MNRC w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 420 -530 420 -500 {lab=RC}
N 420 -500 420 -470 {lab=RC}
N 420 -500 480 -500 {lab=RC}
N 480 -500 560 -500 {lab=RC}
C {sg13g2_pr/cap_cmim.sym} 480 -470 0 0 {name=CD model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l11 sig_type=std_logic lab=RC}
T {CD 16 x 16 um, MNRC 0.5/8 um} 380 -380 0 0 0.25 0.25 {}
N 920 -500 1060 -500 {lab=DB}
N 1060 -500 1080 -500 {lab=DB}
N 1060 -500 1060 -410 {lab=DB}
N 1060 -410 1080 -410 {lab=DB}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l12 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -590 0 0 {name=MPR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l15 sig_type=std_logic lab=CLKI}
N 1120 -560 1120 -530 {lab=NR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MPR2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 1120 -470 1120 -455 {lab=NRO}
N 1120 -455 1120 -440 {lab=NRO}
N 1120 -455 1270 -455 {lab=NRO}
N 1270 -455 1270 -440 {lab=NRO}
N 1270 -455 1330 -455 {lab=NRO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -410 0 0 {name=MNR1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -410 0 0 {name=MNR2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 -410 0 0 {name=l19 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 1270 -380 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 -410 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {NOR: reset while CLK is low and RC is still high} 1060 -660 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1450 -455 0 1 {name=l22 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1570 -455 0 1 {name=l23 sig_type=std_logic lab=RST}
T {Comparison node} -60 -240 0 0 0.4 0.4 {}
T {MRA and MRB (24/4 um, 96 um2) copy IREF onto the IREP node, which MPO of
lna_bias feeds. The node is reset to the IREF diode's own level, the trip
level. MTN and MTP are matched (8/0.13 um each) so that their channel
charges cancel, and MTND and MTPD are half-size dummies on the node,
driven by the opposite phase, which take back what is left.} -60 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MRA w=24u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 20 70 20 40 {lab=IREF}
N 20 40 20 0 {lab=IREF}
N -20 100 -40 100 {lab=IREF}
N -40 100 -40 40 {lab=IREF}
N -40 40 20 40 {lab=IREF}
N 20 40 260 40 {lab=IREF}
N 260 40 260 100 {lab=IREF}
N 260 100 280 100 {lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MRB w=24u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 320 70 320 -120 {lab=IREP}
N 20 0 170 0 {lab=IREF}
N 170 0 250 0 {lab=IREF}
N 170 -30 170 0 {lab=IREF}
N 250 -30 250 0 {lab=IREF}
C {devices/lab_pin.sym} -40 40 0 0 {name=l28 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -60 0 0 {name=MTN w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l29 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 170 -60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 -60 0 0 {name=MTP w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 210 -60 0 0 {name=l31 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 250 -60 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 170 -90 170 -120 {lab=IREP}
N 250 -90 250 -120 {lab=IREP}
N 170 -120 250 -120 {lab=IREP}
N 250 -120 320 -120 {lab=IREP}
N 320 -120 420 -120 {lab=IREP}
N 420 -120 520 -120 {lab=IREP}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l33 sig_type=std_logic lab=IREP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MTND w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l34 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 420 -90 420 -120 {lab=IREP}
N 420 -30 450 -30 {lab=IREP}
N 450 -30 450 -90 {lab=IREP}
N 450 -90 420 -90 {lab=IREP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MTPD w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l36 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 520 -90 520 -120 {lab=IREP}
N 520 -30 550 -30 {lab=IREP}
N 550 -30 550 -90 {lab=IREP}
N 550 -90 520 -90 {lab=IREP}
T {StrongARM latch, decides on the rising edge} 760 -100 0 0 0.4 0.4 {}
T {MI1 and MI2 are small (1/0.13 um) so that their kickback stays below the
integrated signal on the high-impedance node. RK (60 kohm) and CK (74 fF)
give the trip input about the node's own source impedance, so that both
inputs take the same kickback.} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 50 0 0 {name=MY1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 50 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 50 0 0 {name=MY2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MX1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MX2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 920 80 920 90 {lab=OUTN}
N 920 90 920 120 {lab=OUTN}
N 920 90 1060 90 {lab=OUTN}
N 1080 50 1060 50 {lab=OUTN}
N 1060 50 1060 90 {lab=OUTN}
N 1060 90 1060 150 {lab=OUTN}
N 1060 150 1080 150 {lab=OUTN}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l44 sig_type=std_logic lab=OUTN}
N 1120 80 1120 110 {lab=OUTP}
N 1120 110 1120 120 {lab=OUTP}
N 860 110 1120 110 {lab=OUTP}
N 880 50 860 50 {lab=OUTP}
N 860 50 860 110 {lab=OUTP}
N 860 110 860 150 {lab=OUTP}
N 860 150 880 150 {lab=OUTP}
C {devices/lab_pin.sym} 860 110 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l46 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 920 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MI2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l48 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 920 180 920 200 {lab=DI1}
N 920 200 920 220 {lab=DI1}
N 920 200 950 200 {lab=DI1}
C {devices/lab_pin.sym} 950 200 0 1 {name=l50 sig_type=std_logic lab=DI1}
N 1120 180 1120 200 {lab=DI2}
N 1120 200 1120 220 {lab=DI2}
N 1120 200 1150 200 {lab=DI2}
C {devices/lab_pin.sym} 1150 200 0 1 {name=l51 sig_type=std_logic lab=DI2}
N 920 280 920 300 {lab=TAIL}
N 920 300 1020 300 {lab=TAIL}
N 1020 300 1120 300 {lab=TAIL}
N 1120 300 1120 280 {lab=TAIL}
N 1020 300 1020 320 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MT w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 350 0 0 {name=l52 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {precharge while CLK is low} 700 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 150 0 0 {name=MPC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 120 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 150 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 150 0 0 {name=l57 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 740 180 0 1 {name=l58 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=MPC3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 280 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 280 0 0 {name=l61 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 740 310 0 1 {name=l62 sig_type=std_logic lab=DI1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 150 0 0 {name=MPC2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 120 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 150 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l65 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l66 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=MPC4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l69 sig_type=std_logic lab=CLKI}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l70 sig_type=std_logic lab=DI2}
C {sg13g2_pr/rhigh.sym} 1400 300 0 0 {name=RK w=0.5e-6 l=22e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l71 sig_type=std_logic lab=IREF}
N 1400 330 1500 330 {lab=TRIP}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l72 sig_type=std_logic lab=TRIP}
C {sg13g2_pr/cap_cmim.sym} 1500 360 0 0 {name=CK model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {SR latch: SETN low sets CMP high (IREP above IREF)} 1560 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MQP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MQP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l78 sig_type=std_logic lab=QB}
N 1620 30 1620 60 {lab=Q}
N 1620 60 1770 60 {lab=Q}
N 1770 60 1770 30 {lab=Q}
N 1620 60 1620 90 {lab=Q}
C {devices/lab_pin.sym} 1770 60 0 1 {name=l79 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MQN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 1620 150 1620 180 {lab=QS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 210 0 0 {name=MQN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 210 0 0 {name=l81 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1580 0 1560 0 {lab=OUTN}
N 1560 0 1560 120 {lab=OUTN}
N 1560 120 1580 120 {lab=OUTN}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l84 sig_type=std_logic lab=SETN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 -30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l89 sig_type=std_logic lab=Q}
N 1970 30 1970 60 {lab=QB}
N 1970 60 2120 60 {lab=QB}
N 2120 60 2120 30 {lab=QB}
N 1970 60 1970 90 {lab=QB}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l90 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 120 0 0 {name=MBN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 120 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1970 150 1970 180 {lab=BS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 210 0 0 {name=MBN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1930 210 0 0 {name=l92 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1970 240 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1970 210 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 1930 0 1910 0 {lab=OUTP}
N 1910 0 1910 120 {lab=OUTP}
N 1910 120 1930 120 {lab=OUTP}
C {devices/lab_pin.sym} 1910 0 0 0 {name=l95 sig_type=std_logic lab=CLRN}
C {devices/lab_pin.sym} 2240 100 0 0 {name=l96 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l97 sig_type=std_logic lab=CMP}
T {output buffer} 2260 210 0 0 0.25 0.25 {}
T {Latch output buffers} 1600 420 0 0 0.4 0.4 {}
T {OUTN and OUTP each drive two small inverters before the SR latch. A NAND
input loads its node more while the other NAND input is high, so the held
state slowed one side of the StrongARM and the comparator leaned towards its
last decision. The inverters load both sides alike.} 1600 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 620 0 0 {name=MPSB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 590 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 620 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 740 0 0 {name=MNSB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 740 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 1640 620 1620 620 {}
N 1620 620 1620 680 {}
N 1620 680 1620 740 {}
N 1620 740 1640 740 {}
N 1600 680 1620 680 {}
N 1680 650 1680 680 {}
N 1680 680 1680 710 {}
N 1680 680 1720 680 {}
C {devices/lab_pin.sym} 1600 680 0 0 {name=l108 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l109 sig_type=std_logic lab=SETI}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 620 0 0 {name=MPSB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 620 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 740 0 0 {name=MNSB2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 740 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 1760 620 1740 620 {}
N 1740 620 1740 680 {}
N 1740 680 1740 740 {}
N 1740 740 1760 740 {}
N 1720 680 1740 680 {}
N 1800 650 1800 680 {}
N 1800 680 1800 710 {}
N 1800 680 1840 680 {}
C {devices/lab_pin.sym} 1840 680 0 1 {name=l114 sig_type=std_logic lab=SETN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 620 0 0 {name=MPCB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 590 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2000 620 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 740 0 0 {name=MNCB1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 740 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 1960 620 1940 620 {}
N 1940 620 1940 680 {}
N 1940 680 1940 740 {}
N 1940 740 1960 740 {}
N 1920 680 1940 680 {}
N 2000 650 2000 680 {}
N 2000 680 2000 710 {}
N 2000 680 2040 680 {}
C {devices/lab_pin.sym} 1920 680 0 0 {name=l119 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2040 680 0 1 {name=l120 sig_type=std_logic lab=CLRI}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 620 0 0 {name=MPCB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 590 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 740 0 0 {name=MNCB2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 740 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 2080 620 2060 620 {}
N 2060 620 2060 680 {}
N 2060 680 2060 740 {}
N 2060 740 2080 740 {}
N 2040 680 2060 680 {}
N 2120 650 2120 680 {}
N 2120 680 2120 710 {}
N 2120 680 2160 680 {}
C {devices/lab_pin.sym} 2160 680 0 1 {name=l125 sig_type=std_logic lab=CLRN}
T {wire estimates} 0 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 40 400 0 0 {name=CWIREP m=1 value=10f}
C {devices/lab_pin.sym} 40 370 0 1 {name=l98 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 40 430 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 140 400 0 0 {name=CWIREF m=1 value=10f}
C {devices/lab_pin.sym} 140 370 0 1 {name=l100 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 140 430 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 400 0 0 {name=CWCMP m=1 value=5f}
C {devices/lab_pin.sym} 240 370 0 1 {name=l102 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 240 430 0 1 {name=l103 sig_type=std_logic lab=VSS}
