* DC fixture: supply through the bond wire, reference current, clock held
* low and TRIM levels from params trim4..trim0, around the DUT xdut.

vsupply supply 0 {vdd}
lbond supply bond 0.5n
rbond bond vddp 0.2

* reference current from a source with finite output resistance
iref 0 irefp 100u
rref irefp 0 10Meg

vclock clocks 0 0
rclock clocks clockp 50
vtrim4 t4 0 {trim4*vdd}
vtrim3 t3 0 {trim3*vdd}
vtrim2 t2 0 {trim2*vdd}
vtrim1 t1 0 {trim1*vdd}
vtrim0 t0 0 {trim0*vdd}

xdut vddp 0 rfin rfout irefp clockp t4 t3 t2 t1 t0 cmp lna_top
