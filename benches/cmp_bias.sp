cmp_bias: lna_cmp step cases at a quarter LSB, and lna_bias stepping its code into a second comparator

* Sparse's default pivot threshold picks a pivot order for lna_bias that
* fills in so far that a factorization took about 25 ms, and the first steps
* then failed at node vdd. A threshold of 1e-6 keeps the sparse order. KLU
* is faster still, but found the zero-bias matrix singular and lost ops.
.option method=gear reltol=1e-4 rshunt=1e12 pivrel=1e-6
.param clock_period=500n clock_high=100n
.param lsb=2 code_hold=16 cstar=12 hold=1e12 vtrip=0.55

* supply and clock; rising edges, where the latch decides, come clock_high
* before each falling edge, where the search would change a bit
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
CSUP vdd 0 100p
VCLK clks 0 PULSE(0 {vdd} {clock_period-clock_high} 1n 1n {clock_high-1n} {clock_period})
RCLKEDGE clks clke 1k
CCLKEDGE clke 0 1p
RCLK clke clk 100

* Comparator on a behavioural IREP

IREF vdd iref 100u
RREF vdd iref 1meg

* IREP set by v(iset) in uA, with a compliance that ends at VDD like a PMOS
* source. Six cases of two cycles at one level and one at the next, stepped
* just after a falling edge: +30 % to -LSB/4, -30 % to +LSB/4, -LSB/4 to
* +30 %, +LSB/4 to -30 %, +30 % to +LSB/4 and -30 % to -LSB/4.
VSET iset 0 PWL(0 99.5 1.003u 99.5
+ 1.004u 130 2.003u 130 2.004u {100-lsb/4} 2.503u {100-lsb/4}
+ 2.504u 70 3.503u 70 3.504u {100+lsb/4} 4.003u {100+lsb/4}
+ 4.004u {100-lsb/4} 5.003u {100-lsb/4} 5.004u 130 5.503u 130
+ 5.504u {100+lsb/4} 6.503u {100+lsb/4} 6.504u 70 7.003u 70
+ 7.004u 130 8.003u 130 8.004u {100+lsb/4} 8.503u {100+lsb/4}
+ 8.504u 70 9.503u 70 9.504u {100-lsb/4} 10u {100-lsb/4})
BREP vdd irep I=v(iset)*1e-6*(1-exp(-max(v(vdd)-v(irep),-0.05)/0.05))
RREP vdd irep 1meg

XDUT vdd 0 irep iref clk cmp lna_cmp
CLOAD cmp 0 5f

* Bias block into a second comparator

* The code steps at the same falling edges: from code 0 or 31, or from one
* step away, to the codes cstar and cstar + 1 on either side of the
* reference, which an operating-point search finds first.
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

save v(cmp) v(cmp2) v(clk) v(vdd)
tran 2n 10u
meas tran vsup find v(vdd) at=1u
let half = vsup / 2

* read each CMP 50 ns after the first decision on the new level, 1 means
* IREP above IREF; both sets of cases share their edges
let expect = vector(6)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let expect_bias = vector(6)
let expect_bias[0] = $sign_above
let expect_bias[1] = $sign_below
let expect_bias[2] = $sign_below
let expect_bias[3] = $sign_above
let expect_bias[4] = $sign_above
let expect_bias[5] = $sign_below
let errors = 0
let bias_errors = 0
let k = 0
while k < 6
  let tread = 1u + k * 1.5u + 1.45u
  let case = k + 1
  meas tran vread find v(cmp) at=$&tread
  let bit = vread gt half
  let errors = errors + (bit ne expect[k])
  echo "cmp_step_case$&case = $&bit"
  meas tran vread find v(cmp2) at=$&tread
  let bit = vread gt half
  let bias_errors = bias_errors + (bit ne expect_bias[k])
  echo "cmp_bias_case$&case = $&bit"
  let k = k + 1
end
echo "cmp_step_errors = $&errors"
echo "cmp_bias_step_errors = $&bias_errors"
.endc
.end
