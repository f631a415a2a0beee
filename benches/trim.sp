trim: power-up and trim search in one transient, then supply current

.include spice/passives.spice
.include spice/lna_top.spice
.include benches/powerup.inc
* pivrel=1e-6 as in cmp_bias: with the default pivot tolerance more
* mismatch runs stopped with a time step too small on the supply ramp
.option method=gear reltol=1e-4 rshunt=1e12 pivrel=1e-6

* RF ports idle: 50 ohm source behind a DC block, mixer load
rsource rfin_source 0 50
* 10 pF so that the DC block and the input gate resistor settle in 50 ns
cblock1 rfin_source rfin 10p
cmixer rfout 0 150f

.save i(vsupply) v(supply) v(done) v(start) v(clockd) v(t4) v(t3) v(t2) v(t1) v(t0) v(irefp) v(xdut.irep)
.tran 2n 5.5u

.control
run
* typical supply current after trim: this bench at tt
let idd_typical = 28.165e-3

* the window opens only once done has risen, so a search that never ends voids the run
meas tran t_done when v(done)=0.6 rise=1
meas tran t_go when v(start)=0.6 rise=1
meas tran t_edge1 when v(clockd)=0.6 rise=1
meas tran t_edge2 when v(clockd)=0.6 rise=2

* untrimmed: the reset code in the last 0.45 us before start
let untrimmed_from = t_go - 0.5u
let untrimmed_to = t_go - 0.05u
meas tran idd_untrimmed avg i(vsupply) from=$&untrimmed_from to=$&untrimmed_to
let window_from = t_done + 0.3u
let window_to = t_done + 0.8u
meas tran idd_trimmed avg i(vsupply) from=$&window_from to=$&window_to
meas tran supply_volts avg v(supply) from=$&window_from to=$&window_to

let idd_err_pct = 100 * (-idd_trimmed / idd_typical - 1)
let idd_untrimmed_err_pct = 100 * (-idd_untrimmed / idd_typical - 1)
let power_mw = -idd_trimmed * supply_volts * 1e3
let cycles = floor((t_done - t_go) / (t_edge2 - t_edge1) + 0.5)

meas tran level4 find v(t4) at=$&window_to
meas tran level3 find v(t3) at=$&window_to
meas tran level2 find v(t2) at=$&window_to
meas tran level1 find v(t1) at=$&window_to
meas tran level0 find v(t0) at=$&window_to
let code = 16*floor(level4/supply_volts+0.5) + 8*floor(level3/supply_volts+0.5) + 4*floor(level2/supply_volts+0.5) + 2*floor(level1/supply_volts+0.5) + floor(level0/supply_volts+0.5)

echo "idd_err_pct = $&idd_err_pct"
echo "idd_untrimmed_err_pct = $&idd_untrimmed_err_pct"
echo "power_mw = $&power_mw"
let idd_ma = -idd_trimmed * 1e3
echo "idd_ma = $&idd_ma"
echo "code = $&code"
echo "cycles = $&cycles"
setplot const
let code_tran = tran1.code
alterparam sel=1
.endc

.include benches/trim_search.inc

.control
let code_step = abs(code_tran - code_op)
echo "code_step = $&code_step"
.endc
.end
