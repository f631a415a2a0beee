sp: S-parameters of the LNA macro from 0.5 to 40 GHz after the trim search

.include spice/passives.spice
.include spice/lna_top.spice
.include benches/held.inc
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.option method=gear reltol=1e-4

* 50 ohm ports behind bench DC blocks
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 rfin 100p
cblock2 rfout p2 100p
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50

* Headroom probes: one unit of each RF device, set after the search to the
* terminal voltages of the device it stands for. The devices inside the
* drawn cells are extracted finger by finger under other names, so they are
* read through these probes and the inductor currents of lna_top instead.
* The probes' nets touch nothing else, so the ports do not see them.
.param unit_w_in=9.375u unit_ng_in=5 unit_w_gain=4u unit_ng_gain=2
.param unit_w_m7=5u unit_ng_m7=2 unit_w_m8=25u unit_ng_m8=10
.param unit_w_m2=7.5u unit_ng_m2=4
vprobe_m1g probe_m1g probe_m1s dc 0
vprobe_m1d probe_m1d probe_m1s dc 0
vprobe_m1s probe_m1s 0 dc 0
xprobe_m1 probe_m1d probe_m1g probe_m1s 0 sg13_lv_nmos w={unit_w_in} l=0.13u ng={unit_ng_in} m=1 rfmode=1
vprobe_m2g probe_m2g probe_m2s dc 0
vprobe_m2d probe_m2d probe_m2s dc 0
vprobe_m2s probe_m2s 0 dc 0
xprobe_m2 probe_m2d probe_m2g probe_m2s 0 sg13_lv_nmos w={unit_w_m2} l=0.13u ng={unit_ng_m2} m=1 rfmode=1
vprobe_m3ag probe_m3ag probe_m3as dc 0
vprobe_m3ad probe_m3ad probe_m3as dc 0
vprobe_m3as probe_m3as 0 dc 0
xprobe_m3a probe_m3ad probe_m3ag probe_m3as 0 sg13_lv_nmos w={unit_w_gain} l=0.13u ng={unit_ng_gain} m=1 rfmode=1
vprobe_m4ag probe_m4ag probe_m4as dc 0
vprobe_m4ad probe_m4ad probe_m4as dc 0
vprobe_m4as probe_m4as 0 dc 0
xprobe_m4a probe_m4ad probe_m4ag probe_m4as 0 sg13_lv_nmos w={unit_w_gain} l=0.13u ng={unit_ng_gain} m=1 rfmode=1
vprobe_m3bg probe_m3bg probe_m3bs dc 0
vprobe_m3bd probe_m3bd probe_m3bs dc 0
vprobe_m3bs probe_m3bs 0 dc 0
xprobe_m3b probe_m3bd probe_m3bg probe_m3bs 0 sg13_lv_nmos w={unit_w_gain} l=0.13u ng={unit_ng_gain} m=1 rfmode=1
vprobe_m4bg probe_m4bg probe_m4bs dc 0
vprobe_m4bd probe_m4bd probe_m4bs dc 0
vprobe_m4bs probe_m4bs 0 dc 0
xprobe_m4b probe_m4bd probe_m4bg probe_m4bs 0 sg13_lv_nmos w={unit_w_gain} l=0.13u ng={unit_ng_gain} m=1 rfmode=1
vprobe_m7g probe_m7g probe_m7s dc 0
vprobe_m7d probe_m7d probe_m7s dc 0
vprobe_m7s probe_m7s 0 dc 0
xprobe_m7 probe_m7d probe_m7g probe_m7s 0 sg13_lv_nmos w={unit_w_m7} l=0.13u ng={unit_ng_m7} m=1 rfmode=1
vprobe_m8g probe_m8g probe_m8s dc 0
vprobe_m8d probe_m8d probe_m8s dc 0
vprobe_m8s probe_m8s 0 dc 0
xprobe_m8 probe_m8d probe_m8g probe_m8s 0 sg13_lv_nmos w={unit_w_m8} l=0.13u ng={unit_ng_m8} m=1 rfmode=1

* Follower probe: a copy of lna_sf with LO and the mixer, set after the
* search to the DUT's supply, bias and tank voltage, for the real part of
* its input admittance. Its nets touch nothing of the DUT.
vprobe_sf_in probe_sf_in 0 dc 0 ac 1
vprobe_sf_vdd probe_sf_vdd 0 dc 0
vprobe_sf_vb probe_sf_vb 0 dc 0
xprobe_sf probe_sf_vdd 0 probe_sf_in probe_sf_out probe_sf_vb lna_sf
xprobe_lo probe_sf_out probe_sf_rfout ind_lumped l={lo} q={inductor_q}
cprobe_mixer probe_sf_rfout 0 150f

.include benches/trim_search.inc
.include benches/bias_report.inc

.control
sp lin 396 0.5G 40G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2

* stage gains at the band edges and centre, with the 50 ohm ports in place
ac lin 3 10G 18G
let stage_in = db(v(xdut.out1) / v(rfin))
let stage_a = db(v(xdut.out2) / v(xdut.out1))
let stage_b = db(v(xdut.out3) / v(xdut.out2))
let follower = db(v(rfout) / v(xdut.out3))
let index = 0
foreach ghz 10 14 18
  let value = stage_in[index]
  echo "stage_in_db_ghz$ghz = $&value"
  let value = stage_a[index]
  echo "stage_a_db_ghz$ghz = $&value"
  let value = stage_b[index]
  echo "stage_b_db_ghz$ghz = $&value"
  let value = follower[index]
  echo "follower_db_ghz$ghz = $&value"
  let index = index + 1
end

op

* current and VDS - VDSAT of every RF device. The stage currents are read in
* the inductors that feed them (L2 carries M1's, LD1 M2's, LD2 and LD3 the
* gain stages', the follower's supply route M7 and M8's).
let m1_ids_ma = 1e3 * abs(l.xdut.xt1.lsec#branch)
let m2_ids_ma = 1e3 * abs(l.xdut.xld1.lwind#branch)
let m3a_ids_ma = 1e3 * abs(l.xdut.xld2.lwind#branch)
let m4a_ids_ma = m3a_ids_ma
let m3b_ids_ma = 1e3 * abs(l.xdut.xld3.lwind#branch)
let m4b_ids_ma = m3b_ids_ma
let m7_ids_ma = 1e3 * abs(l.xdut.lroutef#branch)
let m8_ids_ma = m7_ids_ma
foreach device m1 m2 m3a m4a m3b m4b m7 m8
  let value = {$device}_ids_ma
  echo "{$device}_ids_ma = $&value"
end
* gate, drain and source of each device, source to bulk for the probe
let m1_vgs = v(rfin) - v(xdut.src1)
let m1_vds = v(xdut.drn1) - v(xdut.src1)
let m1_vsb = v(xdut.src1)
let m2_vgs = v(xdut.xin.cg) - v(xdut.cas1)
let m2_vds = v(xdut.out1) - v(xdut.cas1)
let m2_vsb = v(xdut.cas1)
let m3a_vgs = v(xdut.xga.g)
let m3a_vds = v(xdut.xga.x)
let m3a_vsb = 0
let m4a_vgs = v(xdut.xga.cg) - v(xdut.xga.x)
let m4a_vds = v(xdut.out2) - v(xdut.xga.x)
let m4a_vsb = v(xdut.xga.x)
let m3b_vgs = v(xdut.xgb.g)
let m3b_vds = v(xdut.xgb.x)
let m3b_vsb = 0
let m4b_vgs = v(xdut.xgb.cg) - v(xdut.xgb.x)
let m4b_vds = v(xdut.out3) - v(xdut.xgb.x)
let m4b_vsb = v(xdut.xgb.x)
let m7_vgs = v(xdut.xsf.g) - v(xdut.sf_out)
let m7_vds = v(xdut.vddf) - v(xdut.sf_out)
let m7_vsb = v(xdut.sf_out)
let m8_vgs = v(xdut.xsf.gs)
let m8_vds = v(xdut.sf_out)
let m8_vsb = 0
foreach device m1 m2 m3a m4a m3b m4b m7 m8
  let value = {$device}_vgs
  alter vprobe_{$device}g dc = $&value
  let value = {$device}_vds
  alter vprobe_{$device}d dc = $&value
  let value = {$device}_vsb
  alter vprobe_{$device}s dc = $&value
end
op
foreach device m1 m2 m3a m4a m3b m4b m7 m8
  let value = @n.xprobe_{$device}.nsg13_lv_nmos[vds] - @n.xprobe_{$device}.nsg13_lv_nmos[vdss]
  echo "{$device}_headroom_v = $&value"
end

* least input conductance of the follower with its network, 1 to 40 GHz
let value = v(xdut.out3)
alter vprobe_sf_in dc = $&value
let value = v(xdut.vddf)
alter vprobe_sf_vdd dc = $&value
let value = v(xdut.vb4)
alter vprobe_sf_vb dc = $&value
ac dec 40 1G 40G
let gin_ms = 1e3 * real(-i(vprobe_sf_in) / v(probe_sf_in))
let value = vecmin(gin_ms)
echo "follower_gin_min_ms = $&value"

* codes 0 and 31 must move the supply current and the gain
foreach code 0 31
  let level = $code / 31
  alterparam trim4=$&level
  alterparam trim3=$&level
  alterparam trim2=$&level
  alterparam trim1=$&level
  alterparam trim0=$&level
  reset
  op
  let idd_ma = -1e3 * i(vsupply)
  echo "idd_ma_code$code = $&idd_ma"
  set idd_at_$code = "$&idd_ma"
  sp lin 1 14G 14G
  let s21_db = db(s_2_1)
  echo "s21_14ghz_db_code$code = $&s21_db"
  set s21_at_$code = "$&s21_db"
end
let idd_span_pct = 100 * ($idd_at_31 / $idd_at_0 - 1)
let s21_span_db = $s21_at_31 - $s21_at_0
echo "idd_span_pct = $&idd_span_pct"
echo "s21_span_db = $&s21_span_db"
.endc
.end
