idd_code: supply current of the macro at every trim code, clock held

.include spice/passives.spice
.include spice/lna_top.spice
.include benches/held.inc
.param trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.option method=gear reltol=1e-4

* RF ports idle: 50 ohm source behind a DC block, mixer load
rsource rfin_source 0 50
cblock1 rfin_source rfin 10p
cmixer rfout 0 150f

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level4 = floor($code/16)
  let level3 = floor($code/8) - 2*floor($code/16)
  let level2 = floor($code/4) - 2*floor($code/8)
  let level1 = floor($code/2) - 2*floor($code/4)
  let level0 = $code - 2*floor($code/2)
  alterparam trim4=$&level4
  alterparam trim3=$&level3
  alterparam trim2=$&level2
  alterparam trim1=$&level1
  alterparam trim0=$&level0
  reset
  op
  let idd_ma = -1e3 * i(vsupply)
  echo "idd_ma_code$code = $&idd_ma"
  destroy
end
.endc
.end
