* Operating-point trim search: the same successive approximation as the
* logic, on five operating points with the clock held low. Expects params
* trim4..trim0 on the TRIM levels, the DUT instance named xdut and the
* reference pin irefp, both saved.

.control
* keep the search's vectors in the const plot, which every later plot sees
setplot const
let search_code = 0
let bit = 16
repeat 5
  let trial = search_code + bit
  let level4 = floor(trial/16)
  let level3 = floor(trial/8) - 2*floor(trial/16)
  let level2 = floor(trial/4) - 2*floor(trial/8)
  let level1 = floor(trial/2) - 2*floor(trial/4)
  let level0 = trial - 2*floor(trial/2)
  * alterparam silently ignores 'name = value' with spaces
  alterparam trim4=$&level4
  alterparam trim3=$&level3
  alterparam trim2=$&level2
  alterparam trim1=$&level1
  alterparam trim0=$&level0
  reset
  op
  * with the clock held the comparison node leaves the trip level (the IREF
  * diode) by the difference times about 60 kohm, downward while the replica
  * is below the reference
  if v(xdut.irep) < v(irefp)
    let search_code = trial
  end
  let bit = bit / 2
end

let level4 = floor(search_code/16)
let level3 = floor(search_code/8) - 2*floor(search_code/16)
let level2 = floor(search_code/4) - 2*floor(search_code/8)
let level1 = floor(search_code/2) - 2*floor(search_code/4)
let level0 = search_code - 2*floor(search_code/2)
alterparam trim4=$&level4
alterparam trim3=$&level3
alterparam trim2=$&level2
alterparam trim1=$&level1
alterparam trim0=$&level0
reset
let code_op = search_code
echo "code_op = $&code_op"
.endc
