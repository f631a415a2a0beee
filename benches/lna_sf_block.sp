lna_sf block: follower gain at 14 GHz into the mixer

.include spice/passives.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* 50 ohm source through a DC block; a 5 nH choke holds IN at the supply, as
* stage B's tank does in the chain
vsource src 0 dc 0 ac 1
rsource src drive 50
cblock drive in 100p
xchoke vdd in ind_lumped l=5n

* sink master of the bias block (VB4) from a bench current
ibias vdd vb 440u
xmaster vb vb 0 0 sg13_lv_nmos w=17.5u l=0.13u ng=7 m=1 rfmode=1

xdut vdd 0 in out vb lna_sf

* mixer input, 150 fF of MIM
xmixer out 0 cap_cmim w=9.75u l=9.75u

.control
op
let idd_ma = -1e3 * i(vsupply)
let out_v = v(out)
echo "idd_ma = $&idd_ma"
echo "out_dc_v = $&out_v"
ac lin 1 14G 14G
let gain = db(v(out) / v(in))
echo "gain_db = $&gain"
.endc
.end
