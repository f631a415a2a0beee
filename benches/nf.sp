nf: noise figure of the LNA macro from 10 to 18 GHz after the trim search

.include spice/passives.spice
.include spice/lna_top.spice
.include benches/held.inc
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* 50 ohm source behind a bench DC block, mixer load
vsignal signal 0 dc 0 ac 1
* ngspice reads a resistor's instance temp as an offset from 27 C, so
* -10.15 holds the source at 290 K at every corner
rsig signal signalb 50 temp=-10.15
cblock1 signalb rfin 100p
cmixer rfout 0 150f

.include benches/trim_search.inc

.control
noise v(rfout) vsignal lin 81 10G 18G 1
* noise leaves the integrated plot current, the spectra are one before it
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata nf.dat onoise_spectrum onoise_rsig
+ onoise_n.xdut.xin.xm1.nsg13_lv_nmos onoise_n.xdut.xin.xm2.nsg13_lv_nmos
+ onoise_r.xdut.xt1.rser1 onoise_r.xdut.xt1.rpar1 onoise_r.xdut.xt1.rser2 onoise_r.xdut.xt1.rpar2
+ onoise_r.xdut.xld1.rser onoise_r.xdut.xld1.rpar
+ onoise_n.xdut.xga.xm3.nsg13_lv_nmos onoise_n.xdut.xga.xm4.nsg13_lv_nmos
+ onoise_r.xdut.xls.rser onoise_r.xdut.xls.rpar
+ onoise_r.xdut.xld2.rser onoise_r.xdut.xld2.rpar onoise_r.xdut.xld3.rser onoise_r.xdut.xld3.rpar
+ onoise_n.xdut.xgb.xm3.nsg13_lv_nmos onoise_n.xdut.xgb.xm4.nsg13_lv_nmos
+ onoise_n.xdut.xsf.xm7.nsg13_lv_nmos onoise_n.xdut.xsf.xm8.nsg13_lv_nmos
.endc
.end
