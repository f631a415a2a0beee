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
