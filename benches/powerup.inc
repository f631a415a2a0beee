* Power-up fixture: the macro, its trim logic in d_cosim and the tester.
* The supply ramps through the bond wire, reset is released, the tester
* starts the clock and the search once the bias has settled, and stops the
* clock when done rises. TRIM reaches the macro through the PDK's standard
* buffers, which run from their own supply so that IDD is the macro's alone.

.param t_ramp=1u t_reset=1.2u t_start=2u clock_period=500n clock_high=100n
.param sel=0 trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param load_mode=0 stored_code=16

* supplies
vsupply supply 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
lbond supply bond 0.5n
rbond bond vddp 0.2
vlogic vlogic 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})

* reference current, ramped with the supply
iref 0 irefp dc 100u pwl(0 0 {t_ramp} 100u)
rref irefp 0 10Meg

* tester levels
* reset must fall after time zero, or the logic sees no edge and keeps its
* power-on state instead of the reset code
vreset resetn 0 dc 0 pwl(0 {vdd} 0.2u {vdd} {0.2u+1n} 0 {t_reset} 0 {t_reset+1n} {vdd})
vstart start 0 dc 0 pwl(0 0 {t_start} 0 {t_start+1n} {vdd})
* The comparator holds its node in reset for about 250 ns after each falling
* edge, while the bias settles from the bit change, so the low phase is long
* and the high phase, in which the latch decides, is short.
vclock clockraw 0 dc 0 pulse(0 {vdd} {t_start} 0.1n 0.1n {clock_high-0.1n} {clock_period})
vzero zero 0 0

* load mode: the tester applies a stored code instead of starting a search
vload loadp 0 dc {load_mode*vdd}
vstored4 stored4 0 dc {floor(stored_code/16)*vdd}
vstored3 stored3 0 dc {(floor(stored_code/8)-2*floor(stored_code/16))*vdd}
vstored2 stored2 0 dc {(floor(stored_code/4)-2*floor(stored_code/8))*vdd}
vstored1 stored1 0 dc {(floor(stored_code/2)-2*floor(stored_code/4))*vdd}
vstored0 stored0 0 dc {(stored_code-2*floor(stored_code/2))*vdd}

* bridges with explicit delays (the XSPICE default is 1 ns)
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
.model clock_and d_and rise_delay=1p fall_delay=1p
.model trim_logic d_cosim simulation="$ROOT/build/cosim/lna_trim_cosim.so"

ain [clockraw resetn start loadp stored4 stored3 stored2 stored1 stored0 cmp] [dclockraw dresetn dstart dload dcode4 dcode3 dcode2 dcode1 dcode0 dcmp] to_digital
agate [dclockraw ~ddone] dclock clock_and
alogic [dclock dresetn dstart dload dcode4 dcode3 dcode2 dcode1 dcode0 dcmp] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone] trim_logic
aout [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone dclock] [code4 code3 code2 code1 code0 done clockd] to_analog

* clock to the comparator with 1 ns edges behind 50 ohm
rclockedge clockd clocke 1k
cclockedge clocke 0 1p
rclock clocke clockp 50

* operating-point search override (sel=1), then the standard buffers
bmux4 mux4 0 v = sel*trim4*v(vlogic) + (1-sel)*v(code4)
bmux3 mux3 0 v = sel*trim3*v(vlogic) + (1-sel)*v(code3)
bmux2 mux2 0 v = sel*trim2*v(vlogic) + (1-sel)*v(code2)
bmux1 mux1 0 v = sel*trim1*v(vlogic) + (1-sel)*v(code1)
bmux0 mux0 0 v = sel*trim0*v(vlogic) + (1-sel)*v(code0)
xbuf4 t4 mux4 vlogic 0 sg13g2_buf_1
xbuf3 t3 mux3 vlogic 0 sg13g2_buf_1
xbuf2 t2 mux2 vlogic 0 sg13g2_buf_1
xbuf1 t1 mux1 vlogic 0 sg13g2_buf_1
xbuf0 t0 mux0 vlogic 0 sg13g2_buf_1

xdut vddp 0 rfin rfout irefp clockp t4 t3 t2 t1 t0 cmp lna_top
