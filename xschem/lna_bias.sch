v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: VGS/R reference, 5-bit DAC, cascoded masters and replica} -2200 -820 0 0 0.5 0.5 {}
C {devices/iopin.sym} -2200 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -2200 -680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -2200 -660 0 0 {name=p3 lab=TRIM4}
C {devices/ipin.sym} -2200 -640 0 0 {name=p4 lab=TRIM3}
C {devices/ipin.sym} -2200 -620 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -2200 -600 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -2200 -580 0 0 {name=p7 lab=TRIM0}
C {devices/iopin.sym} -2200 -560 0 0 {name=p8 lab=IREF}
C {devices/opin.sym} -2200 -540 0 0 {name=p9 lab=VB1}
C {devices/opin.sym} -2200 -520 0 0 {name=p10 lab=VB2}
C {devices/opin.sym} -2200 -500 0 0 {name=p11 lab=VB3}
C {devices/opin.sym} -2200 -480 0 0 {name=p12 lab=VB4}
C {devices/opin.sym} -2200 -460 0 0 {name=p13 lab=IREP}
T {VGS/R reference with start-up} -1720 -620 0 0 0.4 0.4 {}
T {MPA to MPE: one reference unit each (9 x 0.5/2 um), 8.7 uA at tt.
MN1 runs in weak inversion with V on its gate, so the loop holds
V = I * (RH + RP) with one VGS per branch.} -1720 -580 0 0 0.25 0.25 {}
N -1720 -460 -1680 -460 {lab=VDD}
N -1680 -460 -1380 -460 {lab=VDD}
N -1380 -460 -1180 -460 {lab=VDD}
N -1180 -460 -980 -460 {lab=VDD}
N -980 -460 -780 -460 {lab=VDD}
N -780 -460 -580 -460 {lab=VDD}
N -580 -460 -380 -460 {lab=VDD}
C {devices/lab_pin.sym} -1720 -460 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -400 0 0 {name=MS2 w=0.5u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1680 -430 -1680 -460 {lab=VDD}
C {devices/lab_pin.sym} -1680 -400 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1720 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -400 0 0 {name=MPA w=0.5u l=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N -1380 -430 -1380 -460 {lab=VDD}
C {devices/lab_pin.sym} -1380 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -400 0 0 {name=MPB w=0.5u l=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N -1180 -430 -1180 -460 {lab=VDD}
C {devices/lab_pin.sym} -1180 -400 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -400 0 0 {name=MPC w=0.5u l=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N -980 -430 -980 -460 {lab=VDD}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MPD w=0.5u l=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N -780 -430 -780 -460 {lab=VDD}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=MPE w=0.5u l=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
N -580 -430 -580 -460 {lab=VDD}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MPH w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 -430 -380 -460 {lab=VDD}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {MPH: one ninth of a reference unit, about
half an IREP LSB into IREF, so that the search
ends within half an LSB} -360 -520 0 0 0.25 0.25 {}
N -1420 -400 -1420 -340 {lab=G}
N -1220 -400 -1220 -340 {lab=G}
N -1020 -400 -1020 -340 {lab=G}
N -820 -400 -820 -340 {lab=G}
N -620 -400 -620 -340 {lab=G}
N -420 -400 -420 -340 {lab=G}
N -1420 -340 -1220 -340 {lab=G}
N -1220 -340 -1020 -340 {lab=G}
N -1020 -340 -980 -340 {lab=G}
N -980 -340 -820 -340 {lab=G}
N -820 -340 -620 -340 {lab=G}
N -620 -340 -420 -340 {lab=G}
C {devices/lab_pin.sym} -1420 -340 0 0 {name=l10 sig_type=std_logic lab=G}
N -980 -370 -980 -340 {lab=G}
N -980 -340 -980 -230 {lab=G}
N -1380 -370 -1380 -300 {lab=X}
N -1380 -300 -1380 -230 {lab=X}
N -1380 -300 -1300 -300 {lab=X}
N -1300 -300 -1060 -300 {lab=X}
N -1060 -300 -1060 -200 {lab=X}
N -1060 -200 -1020 -200 {lab=X}
C {devices/lab_pin.sym} -1060 -300 0 1 {name=l11 sig_type=std_logic lab=X}
N -1180 -370 -1180 -280 {lab=V}
N -1180 -280 -1180 -230 {lab=V}
N -1180 -280 -1440 -280 {lab=V}
N -1440 -280 -1440 -200 {lab=V}
N -1440 -200 -1420 -200 {lab=V}
C {devices/lab_pin.sym} -1440 -280 0 0 {name=l12 sig_type=std_logic lab=V}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -200 0 0 {name=MN1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -170 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -200 0 0 {name=MN2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN2 inverts X back onto the PMOS gates} -960 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -1180 -200 0 0 {name=RH w=1e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1180 -100 0 0 {name=RP w=1e-6 l=124e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1180 -170 -1180 -130 {lab=RM}
C {devices/lab_pin.sym} -1180 -70 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {RH 7/1 um rhigh with RP 124/1 um rppd:
the mix holds the master flat over temperature} -1160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -1300 -100 0 0 {name=CX model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N -1300 -300 -1300 -130 {lab=X}
N -1300 -70 -1300 -30 {lab=XZ}
C {sg13g2_pr/rppd.sym} -1300 0 0 0 {name=RZ w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1300 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {CX 2.4 pF makes X the dominant pole,
RZ 4.2 kohm adds the zero (57 deg or more)} -1500 60 0 0 0.25 0.25 {}
N -1680 -370 -1680 -300 {lab=SU}
N -1680 -300 -1680 -230 {lab=SU}
N -1680 -300 -1600 -300 {lab=SU}
N -1600 -300 -1600 -200 {lab=SU}
N -1600 -200 -1570 -200 {lab=SU}
C {devices/lab_pin.sym} -1600 -300 0 1 {name=l19 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -200 0 0 {name=MS3 w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1720 -200 0 0 {name=l20 sig_type=std_logic lab=V}
C {devices/lab_pin.sym} -1680 -170 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1680 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1550 -200 0 0 {name=MS1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1530 -230 0 1 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -1530 -170 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1530 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Start-up: MS2 pulls SU up while V is low and MS1 kicks G.
MS1 is weak and MS3 strong, so that a dip of V cannot
restart MS1 into a limit cycle.} -1720 -120 0 0 0.25 0.25 {}
N -780 -370 -780 -290 {lab=VN}
N -780 -290 -780 -230 {lab=VN}
N -820 -200 -840 -200 {lab=VN}
N -840 -200 -840 -290 {lab=VN}
N -840 -290 -780 -290 {lab=VN}
N -780 -290 -740 -290 {lab=VN}
C {devices/lab_pin.sym} -740 -290 0 1 {name=l26 sig_type=std_logic lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MND w=1u l=6u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MND: 8 DAC units at the reference
current, code 16 at +8 % at tt} -840 -140 0 0 0.25 0.25 {}
N -580 -370 -580 -290 {lab=VCAS}
N -580 -290 -580 -230 {lab=VCAS}
N -620 -200 -640 -200 {lab=VCAS}
N -640 -200 -640 -290 {lab=VCAS}
N -640 -290 -580 -290 {lab=VCAS}
N -580 -290 -540 -290 {lab=VCAS}
C {devices/lab_pin.sym} -540 -290 0 1 {name=l29 sig_type=std_logic lab=VCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=MCD w=1u l=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {MCD: DAC cascode gate, 0.72 V at tt} -620 -140 0 0 0.25 0.25 {}
N -380 -370 -380 -320 {lab=IREF}
C {devices/lab_pin.sym} -380 -320 0 1 {name=l32 sig_type=std_logic lab=IREF}
T {Current DAC: master = u * (36 + code), base * (0.697 + 0.60 * code / 31)} -40 -300 0 0 0.4 0.4 {}
T {Units 1/6 um on VN, 1.09 uA each at tt. The switches carry
the same count as their units, and MCAS holds the unit VDS
near 0.30 V so that the master moves little with the supply.} -40 -260 0 0 0.25 0.25 {}
N 20 -160 220 -160 {lab=CS}
N 220 -160 420 -160 {lab=CS}
N 420 -160 620 -160 {lab=CS}
N 620 -160 820 -160 {lab=CS}
N 820 -160 1020 -160 {lab=CS}
N 1020 -160 1220 -160 {lab=CS}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l33 sig_type=std_logic lab=CS}
N -20 110 180 110 {lab=VN}
N 180 110 380 110 {lab=VN}
N 380 110 580 110 {lab=VN}
N 580 110 780 110 {lab=VN}
N 780 110 980 110 {lab=VN}
C {devices/lab_pin.sym} -20 110 0 0 {name=l34 sig_type=std_logic lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MWF w=1u l=0.13u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
N 20 -130 20 -160 {lab=CS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 20 -70 20 20 {lab=UF}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MUF w=1u l=6u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
N -20 50 -20 110 {lab=VN}
C {devices/lab_pin.sym} 20 80 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {36 fixed units} -40 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MW0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -130 220 -160 {lab=CS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l39 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 220 -70 220 20 {lab=U0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MU0 w=1u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 50 180 110 {lab=VN}
C {devices/lab_pin.sym} 220 80 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 50 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {bit 0, 1 unit} 160 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MW1 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 420 -130 420 -160 {lab=CS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l43 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 420 -70 420 20 {lab=U1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MU1 w=1u l=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 380 50 380 110 {lab=VN}
C {devices/lab_pin.sym} 420 80 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 50 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {bit 1, 2 units} 360 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MW2 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 620 -130 620 -160 {lab=CS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l47 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 620 -70 620 20 {lab=U2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MU2 w=1u l=6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 580 50 580 110 {lab=VN}
C {devices/lab_pin.sym} 620 80 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 50 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {bit 2, 4 units} 560 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MW3 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 820 -130 820 -160 {lab=CS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l51 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 820 -70 820 20 {lab=U3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=MU3 w=1u l=6u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 780 50 780 110 {lab=VN}
C {devices/lab_pin.sym} 820 80 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 50 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {bit 3, 8 units} 760 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MW4 w=1u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 1020 -130 1020 -160 {lab=CS}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l55 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1020 -70 1020 20 {lab=U4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MU4 w=1u l=6u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 980 50 980 110 {lab=VN}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {bit 4, 16 units} 960 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -220 0 0 {name=MCAS w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -190 1220 -160 {lab=CS}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l59 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1220 -250 1220 -280 {lab=SUM}
N 1220 -280 1420 -280 {lab=SUM}
T {VB1 master: a cascoded 1/20 copy of M1 and M2} 1340 -620 0 0 0.4 0.4 {}
T {MPM, MPV1: 3 and 14 units of 40/1 um (10 um
fingers, whose VSG is 0.15 V below that of one wide finger), 250 uA
into the master at the search's code. MV1 is one M1 unit (9.375 um,
ng=5) with 44 ohm of rppd for L2's 2.2 ohm. MC1 copies M2 at
M1's width ratio in 1.875 um fingers, gate at VDD, and the diode
is taken from its drain, so MV1 sees M1's VDS.} 1340 -580 0 0 0.25 0.25 {}
N 1420 -430 1420 -460 {lab=VDD}
N 1420 -460 1620 -460 {lab=VDD}
N 1620 -430 1620 -460 {lab=VDD}
C {devices/lab_pin.sym} 1420 -460 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPM w=40u l=1u ng=4 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l110 sig_type=std_logic lab=XM}
N 1420 -330 1420 -280 {lab=SUM}
N 1380 -400 1360 -400 {lab=SUM}
N 1360 -400 1360 -330 {lab=SUM}
N 1360 -330 1420 -330 {lab=SUM}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l63 sig_type=std_logic lab=SUM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPV1 w=40u l=1u ng=4 m=14 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 1580 -400 1560 -400 {lab=SUM}
N 1560 -400 1560 -330 {lab=SUM}
N 1560 -330 1420 -330 {lab=SUM}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l111 sig_type=std_logic lab=XV1}
N 1620 -320 1620 -280 {lab=VB1}
N 1620 -320 1700 -320 {lab=VB1}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l65 sig_type=std_logic lab=VB1}
N 1580 -150 1540 -150 {lab=VB1}
N 1540 -150 1540 -320 {lab=VB1}
N 1540 -320 1620 -320 {lab=VB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MC1 l=0.13u w=1.875u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 1620 -220 1620 -200 {lab=C1}
N 1620 -200 1620 -180 {lab=C1}
N 1620 -200 1660 -200 {lab=C1}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l68 sig_type=std_logic lab=C1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=MV1 l=0.13u w=9.375u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1620 -120 1620 -100 {lab=S1}
N 1620 -100 1620 -90 {lab=S1}
N 1620 -100 1660 -100 {lab=S1}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l70 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 1620 -60 0 0 {name=RV1 w=4.5e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {Replica and its PMOS load} 1940 -620 0 0 0.4 0.4 {}
T {MR: 32 fingers of M1 (1.875 um, 7.8 um2, 1.6 mA), each its own instance
so that the L draw averages. RR is L2's 2.2 ohm scaled to 60 of M1's 187.5 um.
MRC copies M2 at the same ratio (19 fingers), gate at VDD. MRC and the
other cascode copies are single devices with m, since their mismatch barely
moves the current and each instance costs trim run time.
MPR: 93 units of 80/2 um; MPO (6 units) gives IREP = 100 uA at about
1.6 mA in the replica, because MPO sits at the lower VSD of the cascoded
outputs. MPR is one device with m, whose mismatch the
PDK scales with the area, because as separate instances it made the
trim run half again as long. L = 2 um keeps the feeds within 2 % on a slow supply ramp. The fingers are 5 um wide because a single
wide finger needs 0.15 V more VSG, which MRC cannot spare.
MPV2 and MPV4 feed the stage masters, so the search trims them too.} 1940 -580 0 0 0.25 0.25 {}
N 2020 -460 2220 -460 {lab=VDD}
N 2220 -460 2420 -460 {lab=VDD}
N 2420 -460 2820 -460 {lab=VDD}
C {devices/lab_pin.sym} 2020 -460 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPR w=80u l=2u ng=16 m=93 model=sg13_lv_pmos spiceprefix=X}
N 2020 -430 2020 -460 {lab=VDD}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 2020 -370 2020 -330 {lab=RG}
N 2020 -330 2020 -280 {lab=RG}
N 1980 -400 1960 -400 {lab=RG}
N 1960 -400 1960 -330 {lab=RG}
N 1960 -330 2020 -330 {lab=RG}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l74 sig_type=std_logic lab=RG}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MPO w=80u l=2u ng=16 m=6 model=sg13_lv_pmos spiceprefix=X}
N 2220 -430 2220 -460 {lab=VDD}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 2180 -400 2160 -400 {lab=RG}
N 2160 -400 2160 -330 {lab=RG}
N 2160 -330 2020 -330 {lab=RG}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l113 sig_type=std_logic lab=XO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPV2 w=80u l=2u ng=16 m=56 model=sg13_lv_pmos spiceprefix=X}
N 2420 -430 2420 -460 {lab=VDD}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 2380 -400 2360 -400 {lab=RG}
N 2360 -400 2360 -330 {lab=RG}
N 2360 -330 2160 -330 {lab=RG}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MPV4 w=80u l=2u ng=16 m=40 model=sg13_lv_pmos spiceprefix=X}
N 2820 -430 2820 -460 {lab=VDD}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 2780 -400 2760 -400 {lab=RG}
N 2760 -400 2760 -330 {lab=RG}
N 2760 -330 2360 -330 {lab=RG}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MRC l=0.13u w=1.875u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 2020 -220 2020 -200 {lab=RC}
N 2020 -200 2020 -180 {lab=RC}
N 2020 -200 2060 -200 {lab=RC}
C {devices/lab_pin.sym} 2060 -200 0 1 {name=l81 sig_type=std_logic lab=RC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=MR[31:0] l=0.13u w=1.875u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l82 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 2020 -120 2020 -100 {lab=RS}
N 2020 -100 2020 -90 {lab=RS}
N 2020 -100 2060 -100 {lab=RS}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l84 sig_type=std_logic lab=RS}
C {sg13g2_pr/rppd.sym} 2020 -60 0 0 {name=RR w=28.9e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {Gain-stage master, shared by both gain stages} 2340 -60 0 0 0.4 0.4 {}
T {MV2: 4 M3 units (4 um, ng=2, 2.1 um2), 0.94 mA from MPV2 (56 units) for 6.6 mA
in each stage, raised from 6.3 mA for the least gain at ss_hot. MC2: 6 M4 units, M4's ratio to M3 (44 : 28) rounded.
Fewer units lift the mismatch of both stages together, more cost
0.22 mA each at M3's density. RB3 carries no DC current and keeps
the two stages' bias feeds apart.} 2340 -20 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l114 sig_type=std_logic lab=XV2}
N 2420 -320 2420 -280 {lab=VB2}
N 2380 -150 2340 -150 {lab=VB2}
N 2340 -150 2340 -320 {lab=VB2}
N 2340 -320 2420 -320 {lab=VB2}
N 2420 -320 2560 -320 {lab=VB2}
C {devices/lab_pin.sym} 2560 -320 0 1 {name=l86 sig_type=std_logic lab=VB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MC2 l=0.13u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 2420 -220 2420 -200 {lab=C2}
N 2420 -200 2420 -180 {lab=C2}
N 2420 -200 2460 -200 {lab=C2}
C {devices/lab_pin.sym} 2460 -200 0 1 {name=l89 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=MV2[3:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2560 -250 0 0 {name=RB3 w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2560 -320 2560 -280 {lab=VB2}
N 2560 -220 2560 -190 {lab=VB3}
C {devices/lab_pin.sym} 2560 -190 0 1 {name=l92 sig_type=std_logic lab=VB3}
T {Follower master} 2740 -140 0 0 0.4 0.4 {}
T {MV4: one M8 unit (25 um, ng=10, 3.25 um2),
0.67 mA from MPV4 (40 units) for 6.2 mA, raised from 5.7 mA for the 18 GHz edge. MC4: three M7 units
(M7 : M8 is 30 : 9), gate at VDD like M7's.} 2740 -100 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l115 sig_type=std_logic lab=XV4}
N 2820 -320 2820 -280 {lab=VB4}
N 2780 -150 2740 -150 {lab=VB4}
N 2740 -150 2740 -320 {lab=VB4}
N 2740 -320 2820 -320 {lab=VB4}
N 2820 -320 2900 -320 {lab=VB4}
C {devices/lab_pin.sym} 2900 -320 0 1 {name=l93 sig_type=std_logic lab=VB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=MC4 l=0.13u w=5u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2820 -220 2820 -200 {lab=C4}
N 2820 -200 2820 -180 {lab=C4}
N 2820 -200 2860 -200 {lab=C4}
C {devices/lab_pin.sym} 2860 -200 0 1 {name=l96 sig_type=std_logic lab=C4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -150 0 0 {name=MV4 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {wire estimates} -440 220 0 0 0.3 0.3 {}
C {devices/capa.sym} -400 300 0 0 {name=CWG m=1 value=5f}
C {devices/lab_pin.sym} -400 270 0 1 {name=l99 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -400 330 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -300 300 0 0 {name=CWVN m=1 value=5f}
C {devices/lab_pin.sym} -300 270 0 1 {name=l101 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} -300 330 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -200 300 0 0 {name=CWSUM m=1 value=10f}
C {devices/lab_pin.sym} -200 270 0 1 {name=l103 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} -200 330 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -100 300 0 0 {name=CWRG m=1 value=20f}
C {devices/lab_pin.sym} -100 270 0 1 {name=l105 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} -100 330 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 300 0 0 {name=CWIREP m=1 value=10f}
C {devices/lab_pin.sym} 0 270 0 1 {name=l107 sig_type=std_logic lab=IREP}
C {devices/lab_pin.sym} 0 330 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {PMOS cascodes} 1340 -1320 0 0 0.4 0.4 {}
T {Cascodes on GC hold the VSD of each mirror output whatever its drain
does, so the feeds stop following the supply (50 %/V at ss_cold without).
MPR stays a plain diode: taken through a cascode, its 200 units of gate
line needed 4 to 20 Newton iterations a step and the trim run went past
30 min. IREP, MPV2, MPV4 share one VSD, so their ratios hold and the
search absorbs the diode's offset. Load cascodes are 160/0.5 um units
(32 fingers) for a low VDSAT under VB2 at 1.08 V; MPMC, MPV1C 80/0.5 um.} 1340 -1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1100 0 0 {name=MPMC w=80u l=0.5u ng=8 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1130 0 1 {name=l120 sig_type=std_logic lab=XM}
C {devices/lab_pin.sym} 1420 -1100 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l122 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1420 -1070 0 1 {name=l123 sig_type=std_logic lab=SUM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1100 0 0 {name=MPV1C w=80u l=0.5u ng=8 m=14 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1130 0 1 {name=l124 sig_type=std_logic lab=XV1}
C {devices/lab_pin.sym} 1620 -1100 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l126 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1620 -1070 0 1 {name=l127 sig_type=std_logic lab=VB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1100 0 0 {name=MPOC w=160u l=0.5u ng=32 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1130 0 1 {name=l132 sig_type=std_logic lab=XO}
C {devices/lab_pin.sym} 2220 -1100 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -1100 0 0 {name=l134 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 2220 -1070 0 1 {name=l135 sig_type=std_logic lab=IREP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1100 0 0 {name=MPV2C w=160u l=0.5u ng=32 m=56 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1130 0 1 {name=l136 sig_type=std_logic lab=XV2}
C {devices/lab_pin.sym} 2420 -1100 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l138 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 2420 -1070 0 1 {name=l139 sig_type=std_logic lab=VB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1100 0 0 {name=MPV4C w=160u l=0.5u ng=32 m=40 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1130 0 1 {name=l140 sig_type=std_logic lab=XV4}
C {devices/lab_pin.sym} 2820 -1100 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -1100 0 0 {name=l142 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 2820 -1070 0 1 {name=l143 sig_type=std_logic lab=VB4}
T {Cascode gate} 840 -1320 0 0 0.4 0.4 {}
T {MPG sets GC about 0.6 V below VDD. MUG is 64 DAC units
(70 uA at tt), so that GC comes down within about a
microsecond on a fast ramp against the cascode gates.
With one unit the 1 us ramp did not settle in 11 us.} 840 -1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1100 0 0 {name=MPG w=48u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1130 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -1100 0 1 {name=l145 sig_type=std_logic lab=VDD}
N 980 -1100 960 -1100 {lab=GC}
N 960 -1100 960 -1050 {lab=GC}
N 960 -1050 1020 -1050 {lab=GC}
N 1020 -1070 1020 -1050 {lab=GC}
N 1020 -1050 1020 -1010 {lab=GC}
N 1020 -1050 1080 -1050 {lab=GC}
C {devices/lab_pin.sym} 1080 -1050 0 1 {name=l146 sig_type=std_logic lab=GC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -980 0 0 {name=MUG w=1u l=6u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -980 0 0 {name=l147 sig_type=std_logic lab=VN}
C {devices/lab_pin.sym} 1020 -980 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -950 0 1 {name=l149 sig_type=std_logic lab=VSS}
