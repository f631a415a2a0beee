cmp: lna_cmp offset and step cases, and the bias block stepping its code into a second comparator

.option method=gear reltol=1e-4 rshunt=1e12
.param clock_period=500n clock_high=100n
.param lsb=2 code_hold=16 cstar=12 hold=1e12 vtrip=0.55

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
* source. A ramp from 99.5 to 100.5 uA over 10 cycles, then six cases of
* two cycles at one level and one at the next, stepped just after a falling
* edge: +30 % to -LSB/4, -30 % to +LSB/4, -LSB/4 to +30 %, +LSB/4 to -30 %,
* +30 % to +LSB/4 and -30 % to -LSB/4. The LSB is measured on lna_bias below.
VSET iset 0 PWL(0 99.5 1u 99.5 6u 100.5 6.503u 100.5
+ 6.504u 130 7.503u 130 7.504u {100-lsb/4} 8.003u {100-lsb/4}
+ 8.004u 70 9.003u 70 9.004u {100+lsb/4} 9.503u {100+lsb/4}
+ 9.504u {100-lsb/4} 10.503u {100-lsb/4} 10.504u 130 11.003u 130
+ 11.004u {100+lsb/4} 12.003u {100+lsb/4} 12.004u 70 12.503u 70
+ 12.504u 130 13.503u 130 13.504u {100+lsb/4} 14.003u {100+lsb/4}
+ 14.004u 70 15.003u 70 15.004u {100-lsb/4} 15.5u {100-lsb/4})
BREP vdd irep I=v(iset)*1e-6*(1-exp(-max(v(vdd)-v(irep),-0.05)/0.05))
RREP vdd irep 1meg

XDUT vdd 0 irep iref clk cmp lna_cmp
CLOAD cmp 0 5f

* The bias block steps its code into a second comparator at the falling
* edges: from code 0 or 31, or from one step away, to the codes cstar and
* cstar + 1 on either side of the reference, which an operating-point
* search finds first. Each case is read after the first decision.
VCODE code 0 PWL(0 {code_hold} 1.003u {code_hold} 1.004u 0 2.003u 0 2.004u {cstar+1}
+ 2.503u {cstar+1} 2.504u 31 3.503u 31 3.504u {cstar} 4.003u {cstar}
+ 4.004u {cstar+1} 5.003u {cstar+1} 5.004u {cstar} 5.503u {cstar}
+ 5.504u {cstar} 6.503u {cstar} 6.504u {cstar+1} 7.003u {cstar+1}
+ 7.004u 31 8.003u 31 8.004u {cstar+1} 8.503u {cstar+1}
+ 8.504u 0 9.503u 0 9.504u {cstar} 10u {cstar})
BBIT4 bit4 0 V={vdd}*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
BBIT3 bit3 0 V={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
BBIT2 bit2 0 V={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
BBIT1 bit1 0 V={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
BBIT0 bit0 0 V={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
RT4 bit4 t4 1k
CT4 t4 0 1p
RT3 bit3 t3 1k
CT3 t3 0 1p
RT2 bit2 t2 1k
CT2 t2 0 1p
RT1 bit1 t1 1k
CT1 t1 0 1p
RT0 bit0 t0 1k
CT0 t0 0 1p
IREF2 vdd iref2 100u
RREF2 vdd iref2 1meg
XBIAS vdd 0 t4 t3 t2 t1 t0 iref2 vb1 vb2 vb3 vb4 irep2 lna_bias
XCMP vdd 0 irep2 iref2 clk cmp2 lna_cmp
CLOAD2 cmp2 0 5f

* IREP can be held at the comparator's trip level for the LSB, and is left
* free (1 Tohm) for the search and the transient
RHOLD irep2 trip {hold}
VTRIP trip 0 {vtrip}

.control
* trip level, then the LSB from codes 0 and 31 with IREP held there; a new
* op starts a new plot, so values cross over in variables
op
let level = v(iref2)
alterparam vtrip=$&level
alterparam hold=1m
alterparam code_hold=0
reset
op
let current = i(vtrip)
set irep_code0 = "$&current"
alterparam code_hold=31
reset
op
let current = i(vtrip)
set irep_code31 = "$&current"
let lsb_ua = 1e6 * ($irep_code31 - $irep_code0) / 31
echo "lsb_ua = $&lsb_ua"
alterparam lsb=$&lsb_ua
alterparam hold=1e12

* operating-point search on the second comparator, as in the trim benches
setplot const
let search_code = 0
let bit = 16
repeat 5
  let trial = search_code + bit
  alterparam code_hold=$&trial
  reset
  op
  if v(irep2) < v(iref2)
    let search_code = trial
  end
  let bit = bit / 2
end
setplot const
let below_code = search_code
if below_code > 30
  let below_code = 30
end
let above_code = below_code + 1
echo "cmp_bias_code = $&below_code"

* the sign at cstar and at cstar + 1 sets what each case must read
alterparam code_hold=$&below_code
reset
op
let sign = v(irep2) gt v(iref2)
set sign_below = "$&sign"
setplot const
alterparam code_hold=$&above_code
reset
op
let sign = v(irep2) gt v(iref2)
set sign_above = "$&sign"
setplot const
alterparam cstar=$&below_code
alterparam code_hold=16
reset

save v(cmp) v(cmp2) v(clk) v(iset) v(vdd)
tran 0.5n 15.5u
meas tran vsup find v(vdd) at=100n
let half = vsup / 2
meas tran t_rise1 when v(clk)=$&half rise=1
meas tran t_rise2 when v(clk)=$&half rise=2
meas tran t_fall1 when v(clk)=$&half fall=1
let period = t_rise2 - t_rise1
let high = t_fall1 - t_rise1

* offset: the decision edge before CMP first rises, IREP taken mid-integration
meas tran tflip when v(cmp)=$&half rise=1 td=1.2u
let tedge = floor((tflip + high) / period) * period - high
let tmid = tedge - 75n
meas tran iflip find v(iset) at=$&tmid
* IREF is 100 uA, so the excess in uA reads directly as a percentage
let offset = iflip - 100
echo "offset_pct = $&offset"

* step cases: read CMP 50 ns after the first decision on the new level,
* 1 means IREP above IREF
let errors = 0
let k = 0
let expect = vector(6)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
while k < 6
  let tread = 6.5u + k * 1.5u + 1.45u
  meas tran vread find v(cmp) at=$&tread
  let bit = vread gt half
  let wrong = bit ne expect[k]
  let errors = errors + wrong
  let case = k + 1
  echo "cmp_step_case$&case = $&bit"
  let k = k + 1
end
echo "cmp_step_errors = $&errors"

* bias-driven cases, in the order of VCODE
let bias_errors = 0
let k = 0
let expect = vector(6)
let expect[0] = $sign_above
let expect[1] = $sign_below
let expect[2] = $sign_below
let expect[3] = $sign_above
let expect[4] = $sign_above
let expect[5] = $sign_below
while k < 6
  let tread = 1u + k * 1.5u + 1.45u
  meas tran vread find v(cmp2) at=$&tread
  let bit = vread gt half
  let wrong = bit ne expect[k]
  let bias_errors = bias_errors + wrong
  let case = k + 1
  echo "cmp_bias_case$&case = $&bit"
  let k = k + 1
end
echo "cmp_bias_step_errors = $&bias_errors"
.endc
.end
