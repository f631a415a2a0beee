* lna_bias start-up on 1 us and 100 us supply ramps, with its loads, and dropout

.option method=gear reltol=1e-4

.param tramp=1u
VSUP sup 0 PWL(0 0 {tramp} {vdd})
RSUP sup vdd 0.2

* stage drains sit on a steady supply, so their currents show the bias alone
VDRN vdrn 0 {vdd}

* loads at code 16: each stage device behind its gate bias resistor, the
* replica current into lna_cmp, IREF from the bench and CLK held low
XBIAS vdd 0 vdd 0 0 0 0 iref vb1 vb2 vb3 vb4 irep lna_bias
RG1 vb1 g1 10k
VM1 vdrn d1 0
XM1 d1 g1 s1 0 sg13_lv_nmos w=15u l=0.13u ng=6 m=20 rfmode=1
RL2 s1 0 3
RG2 vb2 g2 20k
VM2 vdrn d2 0
XM3 d2 g2 0 0 sg13_lv_nmos w=12.5u l=0.13u ng=5 m=20 rfmode=1
RG3 vb3 g3 20k
VM3 vdrn d3 0
XM5 d3 g3 0 0 sg13_lv_nmos w=15u l=0.13u ng=6 m=20 rfmode=1
RG4 vb4 g4 20k
VM4 vdrn d4 0
XM8 d4 g4 0 0 sg13_lv_nmos w=30u l=0.13u ng=12 m=20 rfmode=1
IREF vdd iref 100u
RREF vdd iref 1meg
XCMP vdd 0 irep iref 0 cmp lna_cmp

.control
save v(vdd) i(vm1) i(vm2) i(vm3) i(vm4) v(vb1) v(vb2) v(vb3) v(vb4) @n.xbias.xmpm.nsg13_lv_pmos[ids]
let ramp = 0
while ramp < 2
  if ramp = 0
    tran 10n 12u 0 20n
    let tend = 11.9u
  else
    alterparam tramp=100u
    reset
    tran 50n 112u 0 100n
    let tend = 111.9u
  end
  meas tran vsup find v(vdd) at=$&tend
  let level = 0.9 * vsup
  meas tran t90 when v(vdd)=$&level rise=1
  let tlast = t90

* last time any watched quantity leaves its 2 % band
  foreach q i(vm1) i(vm2) i(vm3) i(vm4) v(vb1) v(vb2) v(vb3) v(vb4)
    meas tran qend find $q at=$&tend
    let band = abs($q / qend - 1) - 0.02
    let tcross = 0
    meas tran tcross when band=0 cross=LAST
    if tcross > tlast
      let tlast = tcross
    end
  end
  let settle = (tlast - t90) * 1e6
  meas tran stage1_end find i(vm1) at=$&tend
  let stage1_ma = stage1_end * 1e3
  echo "settle_us = $&settle"
  echo "stage1_ma = $&stage1_ma"
  set vnom = "$&vsup"
  let ramp = ramp + 1
end

* master current against the supply, dropout at 2 %
save @n.xbias.xmpm.nsg13_lv_pmos[ids]
dc VSUP 0.6 1.4 0.01
let master = @n.xbias.xmpm.nsg13_lv_pmos[ids]
meas dc master_nom find master at=$vnom
let drop = abs(master / master_nom - 1) - 0.02
let dropout_v = 0.6
meas dc dropout_v when drop=0 cross=LAST
meas dc master_0v95 find master at=0.95
let master_nom_ua = master_nom * 1e6
let master_0v95_ua = master_0v95 * 1e6
echo "master_dc_ua = $&master_nom_ua"
echo "master_0v95_ua = $&master_0v95_ua"
echo "dropout_v = $&dropout_v"
.endc
.end
