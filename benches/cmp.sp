cmp: lna_cmp offset against a slow IREP ramp

.option method=gear reltol=1e-4 rshunt=1e12
.param clock_period=500n clock_high=100n

* supply and clock; rising edges, where the latch decides, come clock_high
* before each falling edge, where the search would change a bit
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
CSUP vdd 0 100p
* edges rounded by 1 kohm and 1 pF, as from a driver; the corners of a bare
* PULSE stalled the time step at ss_cold
VCLK clks 0 PULSE(0 {vdd} {clock_period-clock_high} 1n 1n {clock_high-1n} {clock_period})
RCLKEDGE clks clke 1k
CCLKEDGE clke 0 1p
RCLK clke clk 100

* IREF, 100 uA with 1 Mohm across it
IREF vdd iref 100u
RREF vdd iref 1meg

* IREP set by v(iset) in uA, with a compliance that ends at VDD like a PMOS
* source. The ramp spans +-2.5 % over 25 cycles, because a ramp of +-0.5 %
* missed the latch's offset in mismatch samples.
VSET iset 0 PWL(0 97.5 1u 97.5 13.5u 102.5 14u 102.5)
BREP vdd irep I=v(iset)*1e-6*(1-exp(-max(v(vdd)-v(irep),-0.05)/0.05))
RREP vdd irep 1meg

XDUT vdd 0 irep iref clk cmp lna_cmp
CLOAD cmp 0 5f

.control
save v(cmp) v(clk) v(iset) v(vdd)
tran 0.5n 14u
meas tran vsup find v(vdd) at=1u
let half = vsup / 2
meas tran t_rise1 when v(clk)=$&half rise=1
meas tran t_rise2 when v(clk)=$&half rise=2
meas tran t_fall1 when v(clk)=$&half fall=1
let period = t_rise2 - t_rise1
let high = t_fall1 - t_rise1

* the decision edge before CMP first rises, IREP taken mid-integration
meas tran tflip when v(cmp)=$&half rise=1 td=1.2u
let tedge = floor((tflip + high) / period) * period - high
let tmid = tedge - 75n
meas tran iflip find v(iset) at=$&tmid
* IREF is 100 uA, so the excess in uA reads directly as a percentage
let offset = iflip - 100
echo "offset_pct = $&offset"
.endc
.end
