lna_in block: input cascode at 14 GHz on a choke, loaded by stage A

.include spice/passives.spice
.include build/xschem/lna_gain.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* 50 ohm source through a DC block. T1 stays out: SRC is grounded and DRN1
* joins CAS, and a 5 nH choke stands in for LD1, so that the figure follows
* the cell's gm over its capacitance and not the lumped parts outside it.
vsource src 0 dc 0 ac 1
rsource src drive 50
cblock drive rfin 100p
xchoke vdd out1 ind_lumped l=5n

* input-stage master of the bias block (VB1) from a bench current
ibias vdd vb1 250u
xmaster vb1 vb1 0 0 sg13_lv_nmos w=9.375u l=0.13u ng=5 m=1 rfmode=1

xdut vdd 0 rfin 0 drn1 drn1 out1 vb1 lna_in

* next stage: stage A (its schematic) on its own choke and bias
xchoke_next vdd out2 ind_lumped l=5n
ibias_next vdd vb2 225u
xmaster_next vb2 vb2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
xload vdd 0 out1 out2 vb2 lna_gain

.control
op
let idd_ma = -1e3 * i(vsupply)
echo "idd_ma = $&idd_ma"
ac lin 1 14G 14G
let gain = db(v(out1) / v(rfin))
echo "gain_db = $&gain"
.endc
.end
