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

.control
sp lin 396 0.5G 40G
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
