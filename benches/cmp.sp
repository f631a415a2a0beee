* lna_cmp: offset from a slow IREP ramp, and step cases across a large difference

.option method=gear reltol=1e-4

* supply, clock and the two currents
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.2
VCLK clks 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clks clk 100

* IREF, 100 uA with 1 Mohm across it
IREF vdd iref 100u
RREF vdd iref 1meg

* IREP set by v(iset) in uA, with a compliance that ends at VDD like a PMOS source
* ramp 98.5 to 101.5 uA over 60 cycles, then six cases of three cycles at one
* level and two at the next, stepped just after a falling edge (LSB 1.935 uA):
* +30 % to -LSB/4, -30 % to +LSB/4, -LSB/4 to +30 %, +LSB/4 to -30 %,
* +30 % to +LSB/4 and -30 % to -LSB/4
VSET iset 0 PWL(0 98.5 0.2u 98.5 6.2u 101.5 6.502u 101.5
+ 6.503u 130 6.802u 130 6.803u 99.516 7.002u 99.516
+ 7.003u 70 7.302u 70 7.303u 100.484 7.502u 100.484
+ 7.503u 99.516 7.802u 99.516 7.803u 130 8.002u 130
+ 8.003u 100.484 8.302u 100.484 8.303u 70 8.502u 70
+ 8.503u 130 8.802u 130 8.803u 100.484 9.002u 100.484
+ 9.003u 70 9.302u 70 9.303u 99.516 9.5u 99.516)
BREP vdd irep I=v(iset)*1e-6*(1-exp(-max(v(vdd)-v(irep),-0.05)/0.05))
RREP vdd irep 1meg

XDUT vdd 0 irep iref clk cmp lna_cmp
CLOAD cmp 0 5f

.control
save v(cmp) v(clk) v(irep) v(iref) v(vdd) v(iset)
tran 0.2n 9.5u
meas tran vsup find v(vdd) at=100n
let half = vsup / 2

* offset: the decision edge before CMP first rises, IREP taken mid-integration
meas tran tflip when v(cmp)=$&half rise=1 td=0.3u
let tedge = floor((tflip - 50n) / 100n) * 100n + 50n
let tmid = tedge - 20n
meas tran iflip find v(iset) at=$&tmid
* IREF is 100 uA, so the excess in uA reads directly as a percentage
let offset = iflip - 100
echo "offset_pct = $&offset"

* step cases: read CMP 80 ns after the step, 1 means IREP above IREF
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
  let tread = 6.5u + k * 0.5u + 0.38u
  meas tran vread find v(cmp) at=$&tread
  let bit = vread gt half
  let wrong = bit ne expect[k]
  let errors = errors + wrong
  let case = k + 1
  echo "cmp_step_case$&case = $&bit"
  let k = k + 1
end
echo "cmp_step_errors = $&errors"
.endc
.end
