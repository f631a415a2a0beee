* Bias report after the operating-point search: branch currents and headroom

.control
op
let vnom = v(supply)
set nominal_supply = "$&vnom"

* branch currents in uA
let reference_ua = 1e6 * abs(@n.xdut.xbias.xmpc.nsg13_lv_pmos[ids])
let dac_ua = 1e6 * abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[ids])
let master1_ua = 1e6 * abs(@n.xdut.xbias.xmpv1.nsg13_lv_pmos[ids])
* the replica's current is read across its source resistor, and IREP from
* the comparator's IREF copy, which the floating comparison node balances
let replica_ua = 1e6 * abs(@n.xdut.xbias.xrr.nr1[v] / @n.xdut.xbias.xrr.nr1[r_dc])
let irep_ua = 1e6 * abs(@n.xdut.xcmp.xmrb.nsg13_lv_nmos[ids])
let master23_ua = 1e6 * abs(@n.xdut.xbias.xmpv2.nsg13_lv_pmos[ids])
let master4_ua = 1e6 * abs(@n.xdut.xbias.xmpv4.nsg13_lv_pmos[ids])
let cmp_iref_ua = 1e6 * abs(@n.xdut.xcmp.xmra.nsg13_lv_nmos[ids])
echo "reference_ua = $&reference_ua"
echo "dac_ua = $&dac_ua"
echo "master1_ua = $&master1_ua"
echo "replica_ua = $&replica_ua"
echo "irep_ua = $&irep_ua"
echo "master23_ua = $&master23_ua"
echo "master4_ua = $&master4_ua"
echo "cmp_iref_ua = $&cmp_iref_ua"

* stage currents, and each stage's current per unit over its master's per
* unit (1 for an exact copy); the replica is compared per um of width
let stage1_ma = 1e3 * @n.xdut.xin.xm1.nsg13_lv_nmos[ids]
let stage_a_ma = 1e3 * @n.xdut.xga.xm3.nsg13_lv_nmos[ids]
let stage_b_ma = 1e3 * @n.xdut.xgb.xm3.nsg13_lv_nmos[ids]
let follower_ma = 1e3 * @n.xdut.xsf.xm8.nsg13_lv_nmos[ids]
echo "stage1_ma = $&stage1_ma"
echo "stage_a_ma = $&stage_a_ma"
echo "stage_b_ma = $&stage_b_ma"
echo "follower_ma = $&follower_ma"
* the supply reaches the stages through the cascodes and M7
let stages_ma = 1e3 * (@n.xdut.xin.xm2.nsg13_lv_nmos[ids] + @n.xdut.xga.xm4.nsg13_lv_nmos[ids] + @n.xdut.xgb.xm4.nsg13_lv_nmos[ids] + @n.xdut.xsf.xm7.nsg13_lv_nmos[ids])
let bias_block_ma = -1e3 * i(vsupply) - stages_ma
echo "bias_block_ma = $&bias_block_ma"
let stage1_unit = @n.xdut.xin.xm1.nsg13_lv_nmos[ids] / @n.xdut.xin.xm1.nsg13_lv_nmos[mult]
let stage_a_unit = @n.xdut.xga.xm3.nsg13_lv_nmos[ids] / @n.xdut.xga.xm3.nsg13_lv_nmos[mult]
let stage_b_unit = @n.xdut.xgb.xm3.nsg13_lv_nmos[ids] / @n.xdut.xgb.xm3.nsg13_lv_nmos[mult]
let follower_unit = @n.xdut.xsf.xm8.nsg13_lv_nmos[ids] / @n.xdut.xsf.xm8.nsg13_lv_nmos[mult]
let stage1_over_master = stage1_unit / @n.xdut.xbias.xmv1.nsg13_lv_nmos[ids]
let stage_a_over_master = stage_a_unit / @n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[ids]
let stage_b_over_master = stage_b_unit / @n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[ids]
let follower_over_master = follower_unit / @n.xdut.xbias.xmv4.nsg13_lv_nmos[ids]
let m1_per_um = stage1_unit / @n.xdut.xin.xm1.nsg13_lv_nmos[w]
let replica_per_um = @n.xdut.xbias.xmr_0_.nsg13_lv_nmos[ids] / @n.xdut.xbias.xmr_0_.nsg13_lv_nmos[w]
let stage1_over_replica = m1_per_um / replica_per_um
echo "stage1_over_master = $&stage1_over_master"
echo "stage_a_over_master = $&stage_a_over_master"
echo "stage_b_over_master = $&stage_b_over_master"
echo "follower_over_master = $&follower_over_master"
echo "stage1_over_replica = $&stage1_over_replica"

* VDS - VDSAT of the replica, the masters and the mirrors, at the corner's
* supply and at 1.32 V; every array element sits at the same bias, so its
* first element stands for it
* a new op starts a new plot, so the loop keeps its state in variables
set suffix = ""
foreach pass 0 1
  if $pass = 1
    alter vsupply dc=1.32
    op
    set suffix = _1v32
  end
  * replica
  let headroom = abs(@n.xdut.xbias.xmr_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmr_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mr$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmrc_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmrc_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mrc$suffix = $&headroom"
  * masters
  let headroom = abs(@n.xdut.xbias.xmv1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmv1.nsg13_lv_nmos[vdss])
  echo "headroom_mv1$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmc1_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmc1_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mc1$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mv2$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmc2_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmc2_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mc2$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmv4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmv4.nsg13_lv_nmos[vdss])
  echo "headroom_mv4$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmc4_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmc4_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mc4$suffix = $&headroom"
  * mirrors
  let headroom = abs(@n.xdut.xbias.xmpr_0_.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpr_0_.nsg13_lv_pmos[vdss])
  echo "headroom_mpr$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpo_0_.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpo_0_.nsg13_lv_pmos[vdss])
  echo "headroom_mpo$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv1.nsg13_lv_pmos[vdss])
  echo "headroom_mpv1$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv2.nsg13_lv_pmos[vdss])
  echo "headroom_mpv2$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv4.nsg13_lv_pmos[vdss])
  echo "headroom_mpv4$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vdss])
  echo "headroom_mpm$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmuf.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmuf.nsg13_lv_nmos[vdss])
  echo "headroom_muf$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmcas.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmcas.nsg13_lv_nmos[vdss])
  echo "headroom_mcas$suffix = $&headroom"
  let headroom = abs(@n.xdut.xcmp.xmra.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcmp.xmra.nsg13_lv_nmos[vdss])
  echo "headroom_mra$suffix = $&headroom"
  let headroom = abs(@n.xdut.xcmp.xmrb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcmp.xmrb.nsg13_lv_nmos[vdss])
  echo "headroom_mrb$suffix = $&headroom"
end

* back to the corner's supply, with the code the search set
alter vsupply dc=$nominal_supply
.endc
