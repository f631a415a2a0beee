startup: bias start-up of the macro on 1 us and 100 us supply ramps, and dropout

.include spice/passives.spice
.include spice/lna_top.spice
* pivrel as in the trim bench: with the rebuilt RF chain the 1 us ramp stopped
* on a time step too small at ff_cold without it
.option method=gear reltol=1e-4 pivrel=1e-6

.param tramp=1u

* supply through the bond wire, ramped; the reference current ramps with it
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
lbond supply bond 0.5n
rbond bond vddp 0.2
iref 0 irefp dc 100u pwl(0 0 {tramp} 100u)
rref irefp 0 10Meg

* reset code, clock held low, RF ports idle
vclock clocks 0 0
rclock clocks clockp 50
vtrim4 t4 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rsource rfin_source 0 50
cblock1 rfin_source rfin 10p
cmixer rfout 0 150f

xdut vddp 0 rfin rfout irefp clockp t4 t3 t2 t1 t0 cmp lna_top

.control
let ramp = 0
while ramp < 2
  if ramp = 0
    save v(supply) v(xdut.xbias.s1) v(xdut.xbias.rs) @n.xdut.xbias.xmpv2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpv4.nsg13_lv_pmos[ids] l.xdut.xt1.lsec#branch l.xdut.xld2.lwind#branch l.xdut.xld3.lwind#branch
    tran 10n 12u 0 20n
    let tend = 11.9u
  else
    alterparam tramp=100u
    reset
    * a reset drops the saved device currents, so they are saved again
    save v(supply) v(xdut.xbias.s1) v(xdut.xbias.rs) @n.xdut.xbias.xmpv2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpv4.nsg13_lv_pmos[ids] l.xdut.xt1.lsec#branch l.xdut.xld2.lwind#branch l.xdut.xld3.lwind#branch
    tran 50n 112u 0 100n
    let tend = 111.9u
  end
  meas tran vsup find v(supply) at=$&tend
  let level = 0.9 * vsup
  meas tran t90 when v(supply)=$&level rise=1
  let tlast = t90
  let tstage = t90

* last time each quantity leaves its 2 % band. The first four are the bias
* currents: the VB1 master and the replica, read across their source
* resistors, and the feeds of the gain-stage and follower masters. The last
* three are the stage currents, which also follow their own headroom on the
* supply, so they are printed apart.
  let index = 0
  foreach q v(xdut.xbias.s1) v(xdut.xbias.rs) @n.xdut.xbias.xmpv2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpv4.nsg13_lv_pmos[ids] l.xdut.xt1.lsec#branch l.xdut.xld2.lwind#branch l.xdut.xld3.lwind#branch
    meas tran qend find $q at=$&tend
    let band = abs($q / qend - 1) - 0.02
    let tcross = 0
    meas tran tcross when band=0 cross=LAST
    if index < 4
      if tcross > tlast
        let tlast = tcross
      end
    else
      if tcross > tstage
        let tstage = tcross
      end
    end
    let index = index + 1
  end
  let settle = (tlast - t90) * 1e6
  let stage_settle = (tstage - t90) * 1e6
  echo "settle_us = $&settle"
  echo "stage_settle_us = $&stage_settle"
  set vnom = "$&vsup"
  let ramp = ramp + 1
end

* master current against the supply, dropout at 2 %
* The sweep runs down from 1.4 V so that every point starts from a solved
* neighbour. Swept up from 0.6 V, ss_cold failed its operating point near
* the bottom and sat in a transient op for minutes.
save @n.xdut.xbias.xmpm.nsg13_lv_pmos[ids]
dc vsupply 1.4 0.6 -0.01
let master = @n.xdut.xbias.xmpm.nsg13_lv_pmos[ids]
meas dc master_nom find master at=$vnom
let drop = abs(master / master_nom - 1) - 0.02
let dropout_v = 0.6
* the first crossing from the top is the highest one
meas dc dropout_v when drop=0 cross=1
let master_nom_ua = abs(master_nom) * 1e6
echo "master_dc_ua = $&master_nom_ua"
echo "dropout_v = $&dropout_v"
.endc
.end
