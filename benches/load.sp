load: power-up with a stored code applied in load mode, then supply current

.include spice/passives.spice
.include spice/lna_top.spice
.include benches/powerup.inc
.param load_mode=1
.option method=gear reltol=1e-4 rshunt=1e12

* RF ports idle: 50 ohm source behind a DC block, mixer load
rsource rfin_source 0 50
cblock1 rfin_source rfin 10p
cmixer rfout 0 150f

.save i(vsupply) v(supply) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
.tran 2n 4u

.control
run
* the code is applied on the first falling clock edge after start
meas tran t_done when v(done)=0.6 rise=1
let window_from = t_done + 0.3u
let window_to = t_done + 0.8u
meas tran idd_loaded avg i(vsupply) from=$&window_from to=$&window_to
meas tran supply_volts avg v(supply) from=$&window_from to=$&window_to
meas tran level4 find v(t4) at=$&window_to
meas tran level3 find v(t3) at=$&window_to
meas tran level2 find v(t2) at=$&window_to
meas tran level1 find v(t1) at=$&window_to
meas tran level0 find v(t0) at=$&window_to
let code = 16*floor(level4/supply_volts+0.5) + 8*floor(level3/supply_volts+0.5) + 4*floor(level2/supply_volts+0.5) + 2*floor(level1/supply_volts+0.5) + floor(level0/supply_volts+0.5)
let idd_ma = -idd_loaded * 1e3
let power_mw = -idd_loaded * supply_volts * 1e3
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "code = $&code"
.endc
.end
