lna_gain block: gain stage at 14 GHz on a choke, loaded by the next stage

.include spice/passives.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* 50 ohm source through a DC block. 5 nH chokes stand in for the tanks, so
* that the figure follows the stage's gm over its capacitance and not the
* tuning of the lumped inductors outside the core.
vsource src 0 dc 0 ac 1
rsource src drive 50
cblock drive in 100p
xchoke_in vdd in ind_lumped l=5n
xchoke_out vdd out ind_lumped l=5n

* gain-stage master of the bias block from a bench current
ibias vdd vb 225u
xmaster vb vb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1

xdut vdd 0 in out vb lna_gain

* next stage, a second gain stage on its own choke and bias
xchoke_next vdd next ind_lumped l=5n
ibias_next vdd vb_next 225u
xmaster_next vb_next vb_next 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
xnext vdd 0 out next vb_next lna_gain

.control
op
let idd_ma = -1e3 * i(vsupply)
echo "idd_ma = $&idd_ma"
ac lin 1 14G 14G
let gain = db(v(out) / v(in))
echo "gain_db = $&gain"
.endc
.end
