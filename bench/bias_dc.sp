funtick_bias operating point with the branch mirror and the ota diode as loads

.include "$ROOT/cells/core/mirror.spice"

* supply ramp, enable tied to the supply
vsupply supply_in 0 pwl(0 0 10u {vdd})
rsupply supply_in vdd 10
vbias_amm vdd vdd_bias 0
vrange range_in 0 pwl(0 0 10u {low_range*vdd})
rrange range_in low_range 1k

xbias vdd_bias 0 vdd low_range ibranch_pin iota_pin funtick_bias
vbranch_amm ibranch ibranch_pin 0
viota_amm iota iota_pin 0

* loads
xmirror vdd ibranch vr vc mirror
vvr vr 0 0.3
vvc vc 0 0.3
xpota iota iota vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-4

.control
set num_threads=1
save vbranch_amm#branch viota_amm#branch vsupply#branch vbias_amm#branch vvr#branch
tran 0.1u 300u
meas tran i_branch avg i(vbranch_amm) from=280u to=300u
meas tran i_ota avg i(viota_amm) from=280u to=300u
meas tran i_supply avg i(vsupply) from=280u to=300u
meas tran i_core avg i(vbias_amm) from=280u to=300u
meas tran i_vr avg i(vvr) from=280u to=300u
let i_branch_ua = 1e6 * i_branch
let i_ota_na = 1e9 * i_ota
let i_supply_ua = -1e6 * i_supply
let i_core_ua = 1e6 * i_core
let v_r_v = 250e3 * i_vr
echo "i_branch_ua = $&i_branch_ua"
echo "i_ota_na = $&i_ota_na"
echo "i_supply_ua = $&i_supply_ua"
echo "i_core_ua = $&i_core_ua"
echo "v_r_v = $&v_r_v"
.endc
.end
