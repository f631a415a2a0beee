* whisper-ku LNA macro: leaf cells, T1, tanks and supply decoupling

.subckt lna_top VDD VSS RFIN RFOUT IREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* input stage and T1
xin VDD VSS RFIN src1 drn1 cas1 out1 vb1 lna_in
* L1 from M1's drain to M2's source, L2 from M1's source to ground, wound
* so that the drain current enters L1 undotted and L2 dotted and M opposes
xt1 drn1 cas1 src1 VSS xfmr_q10 l1=0.125n l2=0.5n k=0.78
xld1 VDD out1 ind_q10 l=0.545n

* stagger-tuned gain stages
xga VDD VSS out1 out2 vb2 lna_gain
xld2 VDD out2 ind_q10 l=0.84n
xgb VDD VSS out2 out3 vb3 lna_gain
xld3 VDD out3 ind_q10 l=0.252n

* output follower
xsf VDD VSS out3 RFOUT vb4 lna_sf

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

.ends lna_top
