lna_in block: input stage gain and match at 14 GHz with T1 and LD1, loaded by stage A

.include spice/passives.spice
.include build/xschem/lna_gain.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* 50 ohm source through a DC block
vsource src 0 dc 0 ac 1
rsource src drive 50
cblock drive rfin 100p

* input-stage master of the bias block (VB1) from a bench current, with
* the scaled copy of L2's loss in its source
ibias vdd vb1 250u
xmaster vb1 vb1 vs1 0 sg13_lv_nmos w=9.375u l=0.13u ng=5 m=1 rfmode=1
xrmaster vs1 0 0 rppd w=1u l=1.13u m=8 b=0

xdut vdd 0 rfin src1 drn1 cas1 out1 vb1 lna_in
xt1 drn1 cas1 src1 0 xfmr_q10 l1=0.125n l2=0.5n k=0.78
xld1 vdd out1 ind_q10 l=0.545n

* next stage: stage A (its schematic) on its tank and bias
xld2 vdd out2 ind_q10 l=0.84n
ibias2 vdd vb2 395u
xmaster2 vb2 vb2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
xload vdd 0 out1 out2 vb2 lna_gain

.control
op
let idd_ma = -1e3 * i(vsupply)
echo "idd_ma = $&idd_ma"
ac lin 1 14G 14G
let gain = db(v(out1) / v(rfin))
let s11 = db(2 * v(drive) - 1)
echo "gain_db = $&gain"
echo "s11_db = $&s11"
.endc
.end
