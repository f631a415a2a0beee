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

* Stage currents, read in the inductors and routes of lna_top that feed
* them, because the drawn cells are extracted under other device names. Each
* is printed over its master's current, which is the copy ratio (20 for M1
* against MV1, 28 for each M3 against one MV2 unit, 9 for M8 against MV4).
let stage1_ma = 1e3 * abs(l.xdut.xt1.lsec#branch)
let stage_a_ma = 1e3 * abs(l.xdut.xld2.lwind#branch)
let stage_b_ma = 1e3 * abs(l.xdut.xld3.lwind#branch)
let follower_ma = 1e3 * abs(l.xdut.lroutef#branch)
echo "stage1_ma = $&stage1_ma"
echo "stage_a_ma = $&stage_a_ma"
echo "stage_b_ma = $&stage_b_ma"
echo "follower_ma = $&follower_ma"
let stages_ma = 1e3 * (abs(l.xdut.lroute1#branch) + abs(l.xdut.lroutea#branch) + abs(l.xdut.lrouteb#branch) + abs(l.xdut.lroutef#branch))
let bias_block_ma = -1e3 * i(vsupply) - stages_ma
echo "bias_block_ma = $&bias_block_ma"
let stage1_over_master = stage1_ma * 1e-3 / abs(@n.xdut.xbias.xmv1.nsg13_lv_nmos[ids])
let stage_a_over_master = stage_a_ma * 1e-3 / abs(@n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[ids])
let stage_b_over_master = stage_b_ma * 1e-3 / abs(@n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[ids])
let follower_over_master = follower_ma * 1e-3 / abs(@n.xdut.xbias.xmv4.nsg13_lv_nmos[ids])
let stage1_over_replica = stage1_ma * 1e-3 / abs(@n.xdut.xbias.xrr.nr1[v] / @n.xdut.xbias.xrr.nr1[r_dc])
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
  let headroom = abs(@n.xdut.xbias.xmrc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss])
  echo "headroom_mrc$suffix = $&headroom"
  * masters
  let headroom = abs(@n.xdut.xbias.xmv1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmv1.nsg13_lv_nmos[vdss])
  echo "headroom_mv1$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmc1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmc1.nsg13_lv_nmos[vdss])
  echo "headroom_mc1$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmv2_0_.nsg13_lv_nmos[vdss])
  echo "headroom_mv2$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmc2.nsg13_lv_nmos[vdss])
  echo "headroom_mc2$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmv4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmv4.nsg13_lv_nmos[vdss])
  echo "headroom_mv4$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmc4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmc4.nsg13_lv_nmos[vdss])
  echo "headroom_mc4$suffix = $&headroom"
  * mirrors
  let headroom = abs(@n.xdut.xbias.xmpr.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpr.nsg13_lv_pmos[vdss])
  echo "headroom_mpr$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpo.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpo.nsg13_lv_pmos[vdss])
  echo "headroom_mpo$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv1.nsg13_lv_pmos[vdss])
  echo "headroom_mpv1$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv2.nsg13_lv_pmos[vdss])
  echo "headroom_mpv2$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv4.nsg13_lv_pmos[vdss])
  echo "headroom_mpv4$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpm.nsg13_lv_pmos[vdss])
  echo "headroom_mpm$suffix = $&headroom"
  * cascodes on GC and their gate bias
  let headroom = abs(@n.xdut.xbias.xmpmc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpmc.nsg13_lv_pmos[vdss])
  echo "headroom_mpmc$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv1c.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv1c.nsg13_lv_pmos[vdss])
  echo "headroom_mpv1c$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpoc.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpoc.nsg13_lv_pmos[vdss])
  echo "headroom_mpoc$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv2c.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv2c.nsg13_lv_pmos[vdss])
  echo "headroom_mpv2c$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpv4c.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpv4c.nsg13_lv_pmos[vdss])
  echo "headroom_mpv4c$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmpg.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpg.nsg13_lv_pmos[vdss])
  echo "headroom_mpg$suffix = $&headroom"
  let headroom = abs(@n.xdut.xbias.xmug.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmug.nsg13_lv_nmos[vdss])
  echo "headroom_mug$suffix = $&headroom"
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
