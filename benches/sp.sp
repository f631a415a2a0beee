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

* Gate capacitance probes: one unit of each device that carries a gate
* estimate, biased at the device's own operating point by alter after the
* search. Their nets touch nothing else, so the ports do not see them.
vprobe1g probe1g probe1s dc 0 ac 0
vprobe1d probe1d probe1s dc 0
vprobe1s probe1s 0 dc 0
xprobe1 probe1d probe1g probe1s 0 sg13_lv_nmos w=9.375u l=0.13u ng=5 m=1 rfmode=1
vprobe3g probe3g probe3s dc 0 ac 0
vprobe3d probe3d probe3s dc 0
vprobe3s probe3s 0 dc 0
xprobe3 probe3d probe3g probe3s 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
vprobe7g probe7g probe7s dc 0 ac 0
vprobe7d probe7d probe7s dc 0
vprobe7s probe7s 0 dc 0
xprobe7 probe7d probe7g probe7s 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1 rfmode=1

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

* M1's current against the replica's, scaled by their widths: M1 is
* 20 x 9.375 um (lna_in), the replica 35 x 3.75 um (lna_bias)
op
let m1_ma = 1e3 * l.xdut.xt1.lsec#branch
let replica_ma = 1e3 * abs(@n.xdut.xbias.xmpr.nsg13_lv_pmos[ids])
let m1_over_replica = m1_ma / (replica_ma * 187.5 / 131.25)
echo "m1_ma = $&m1_ma"
echo "replica_ma = $&replica_ma"
echo "m1_over_replica = $&m1_over_replica"

* current and VDS - VDSAT of every RF device
let m1_ids_ma = 1e3 * @n.xdut.xin.xm1.nsg13_lv_nmos[ids]
let m1_headroom_v = @n.xdut.xin.xm1.nsg13_lv_nmos[vds] - @n.xdut.xin.xm1.nsg13_lv_nmos[vdss]
echo "m1_ids_ma = $&m1_ids_ma"
echo "m1_headroom_v = $&m1_headroom_v"
let m2_ids_ma = 1e3 * @n.xdut.xin.xm2.nsg13_lv_nmos[ids]
let m2_headroom_v = @n.xdut.xin.xm2.nsg13_lv_nmos[vds] - @n.xdut.xin.xm2.nsg13_lv_nmos[vdss]
echo "m2_ids_ma = $&m2_ids_ma"
echo "m2_headroom_v = $&m2_headroom_v"
let m3a_ids_ma = 1e3 * @n.xdut.xga.xm3.nsg13_lv_nmos[ids]
let m3a_headroom_v = @n.xdut.xga.xm3.nsg13_lv_nmos[vds] - @n.xdut.xga.xm3.nsg13_lv_nmos[vdss]
echo "m3a_ids_ma = $&m3a_ids_ma"
echo "m3a_headroom_v = $&m3a_headroom_v"
let m4a_ids_ma = 1e3 * @n.xdut.xga.xm4.nsg13_lv_nmos[ids]
let m4a_headroom_v = @n.xdut.xga.xm4.nsg13_lv_nmos[vds] - @n.xdut.xga.xm4.nsg13_lv_nmos[vdss]
echo "m4a_ids_ma = $&m4a_ids_ma"
echo "m4a_headroom_v = $&m4a_headroom_v"
let m3b_ids_ma = 1e3 * @n.xdut.xgb.xm3.nsg13_lv_nmos[ids]
let m3b_headroom_v = @n.xdut.xgb.xm3.nsg13_lv_nmos[vds] - @n.xdut.xgb.xm3.nsg13_lv_nmos[vdss]
echo "m3b_ids_ma = $&m3b_ids_ma"
echo "m3b_headroom_v = $&m3b_headroom_v"
let m4b_ids_ma = 1e3 * @n.xdut.xgb.xm4.nsg13_lv_nmos[ids]
let m4b_headroom_v = @n.xdut.xgb.xm4.nsg13_lv_nmos[vds] - @n.xdut.xgb.xm4.nsg13_lv_nmos[vdss]
echo "m4b_ids_ma = $&m4b_ids_ma"
echo "m4b_headroom_v = $&m4b_headroom_v"
let m7_ids_ma = 1e3 * @n.xdut.xsf.xm7.nsg13_lv_nmos[ids]
let m7_headroom_v = @n.xdut.xsf.xm7.nsg13_lv_nmos[vds] - @n.xdut.xsf.xm7.nsg13_lv_nmos[vdss]
echo "m7_ids_ma = $&m7_ids_ma"
echo "m7_headroom_v = $&m7_headroom_v"
let m8_ids_ma = 1e3 * @n.xdut.xsf.xm8.nsg13_lv_nmos[ids]
let m8_headroom_v = @n.xdut.xsf.xm8.nsg13_lv_nmos[vds] - @n.xdut.xsf.xm8.nsg13_lv_nmos[vdss]
echo "m8_ids_ma = $&m8_ids_ma"
echo "m8_headroom_v = $&m8_headroom_v"

* Each gate estimate against the gate capacitance of its device at this
* operating point: a probe unit at the device's VGS, VDS and VSB, scaled by
* the device's total width over the probe's
let value = @n.xdut.xin.xm1.nsg13_lv_nmos[vgs]
set vgs_m1 = "$&value"
let value = @n.xdut.xin.xm1.nsg13_lv_nmos[vds]
set vds_m1 = "$&value"
let value = @n.xdut.xin.xm1.nsg13_lv_nmos[vsb]
set vsb_m1 = "$&value"
let value = @n.xdut.xin.xm1.nsg13_lv_nmos[w] * @n.xdut.xin.xm1.nsg13_lv_nmos[mult]
set width_m1 = "$&value"
let value = @n.xdut.xga.xm3.nsg13_lv_nmos[vgs]
set vgs_m3a = "$&value"
let value = @n.xdut.xga.xm3.nsg13_lv_nmos[vds]
set vds_m3a = "$&value"
let value = @n.xdut.xga.xm3.nsg13_lv_nmos[vsb]
set vsb_m3a = "$&value"
let value = @n.xdut.xga.xm3.nsg13_lv_nmos[w] * @n.xdut.xga.xm3.nsg13_lv_nmos[mult]
set width_m3a = "$&value"
let value = @n.xdut.xgb.xm3.nsg13_lv_nmos[vgs]
set vgs_m3b = "$&value"
let value = @n.xdut.xgb.xm3.nsg13_lv_nmos[vds]
set vds_m3b = "$&value"
let value = @n.xdut.xgb.xm3.nsg13_lv_nmos[vsb]
set vsb_m3b = "$&value"
let value = @n.xdut.xgb.xm3.nsg13_lv_nmos[w] * @n.xdut.xgb.xm3.nsg13_lv_nmos[mult]
set width_m3b = "$&value"
let value = @n.xdut.xsf.xm7.nsg13_lv_nmos[vgs]
set vgs_m7 = "$&value"
let value = @n.xdut.xsf.xm7.nsg13_lv_nmos[vds]
set vds_m7 = "$&value"
let value = @n.xdut.xsf.xm7.nsg13_lv_nmos[vsb]
set vsb_m7 = "$&value"
let value = @n.xdut.xsf.xm7.nsg13_lv_nmos[w] * @n.xdut.xsf.xm7.nsg13_lv_nmos[mult]
set width_m7 = "$&value"
alter vprobe1g dc = $vgs_m1
alter vprobe1d dc = $vds_m1
alter vprobe1s dc = $vsb_m1
alter vprobe1g ac = 1
ac lin 1 1G 1G
let gate_f = imag(-i(vprobe1g)) / (2 * pi * 1e9) * $width_m1 / (@n.xprobe1.nsg13_lv_nmos[w] * @n.xprobe1.nsg13_lv_nmos[mult])
let m1_gate_ff = 1e15 * gate_f
let m1_gate_estimate_ratio = @c.xdut.xin.ce1[capacitance] / gate_f
echo "m1_gate_ff = $&m1_gate_ff"
echo "m1_gate_estimate_ratio = $&m1_gate_estimate_ratio"
alter vprobe1g ac = 0
alter vprobe3g dc = $vgs_m3a
alter vprobe3d dc = $vds_m3a
alter vprobe3s dc = $vsb_m3a
alter vprobe3g ac = 1
ac lin 1 1G 1G
let gate_f = imag(-i(vprobe3g)) / (2 * pi * 1e9) * $width_m3a / (@n.xprobe3.nsg13_lv_nmos[w] * @n.xprobe3.nsg13_lv_nmos[mult])
let m3a_gate_ff = 1e15 * gate_f
let m3a_gate_estimate_ratio = @c.xdut.xga.ce3[capacitance] / gate_f
echo "m3a_gate_ff = $&m3a_gate_ff"
echo "m3a_gate_estimate_ratio = $&m3a_gate_estimate_ratio"
alter vprobe3g ac = 0
alter vprobe3g dc = $vgs_m3b
alter vprobe3d dc = $vds_m3b
alter vprobe3s dc = $vsb_m3b
alter vprobe3g ac = 1
ac lin 1 1G 1G
let gate_f = imag(-i(vprobe3g)) / (2 * pi * 1e9) * $width_m3b / (@n.xprobe3.nsg13_lv_nmos[w] * @n.xprobe3.nsg13_lv_nmos[mult])
let m3b_gate_ff = 1e15 * gate_f
let m3b_gate_estimate_ratio = @c.xdut.xgb.ce3[capacitance] / gate_f
echo "m3b_gate_ff = $&m3b_gate_ff"
echo "m3b_gate_estimate_ratio = $&m3b_gate_estimate_ratio"
alter vprobe3g ac = 0
alter vprobe7g dc = $vgs_m7
alter vprobe7d dc = $vds_m7
alter vprobe7s dc = $vsb_m7
alter vprobe7g ac = 1
ac lin 1 1G 1G
let gate_f = imag(-i(vprobe7g)) / (2 * pi * 1e9) * $width_m7 / (@n.xprobe7.nsg13_lv_nmos[w] * @n.xprobe7.nsg13_lv_nmos[mult])
let m7_gate_ff = 1e15 * gate_f
let m7_gate_estimate_ratio = @c.xdut.xsf.ce7[capacitance] / gate_f
echo "m7_gate_ff = $&m7_gate_ff"
echo "m7_gate_estimate_ratio = $&m7_gate_estimate_ratio"
alter vprobe7g ac = 0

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
