lna_gain block: stage A's gain at 14 GHz on its own tank, loaded by stage B

.include spice/passives.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* the input stage's tank holds IN at the supply and the source drives it
* through 50 ohm, stage A's tank sits on OUT
xld1 vdd in ind_q10 l=0.545n
vsource src 0 dc 0 ac 1
rsource src drive 50
cblock drive in 100p
xld2 vdd out ind_q10 l=0.84n

* gain-stage master of the bias block (VB2) from a bench current
ibias vdd vb 395u
xmaster vb vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1

xdut vdd 0 in out vb lna_gain

* next stage: stage B on its own tank and bias
xld3 vdd out3 ind_q10 l=0.252n
ibias3 vdd vb3 395u
xmaster3 vb3 vb3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
xload vdd 0 out out3 vb3 lna_gain

.control
op
let idd_ma = -1e3 * i(vsupply)
echo "idd_ma = $&idd_ma"
ac lin 1 14G 14G
let gain = db(v(out) / v(in))
echo "gain_db = $&gain"
.endc
.end
