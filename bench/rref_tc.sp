rref over temperature at the branch current
.include "$ROOT/cells/core/rref.spice"

xdut top 0 0 rref
ibranch 0 top dc 1.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save top xdut.mid
dc temp -40 85 1
let r = v(top) / 1.2u
let r_high = (v(top) - v(xdut.mid)) / 1.2u
let r_ppd = v(xdut.mid) / 1.2u
wrdata rref_tc.txt r_high r_ppd
meas dc r_m40 find r at=-40
meas dc r_27 find r at=27
meas dc r_85 find r at=85
let dev = abs(r / r_27 - 1)
let dev_max = vecmax(dev)
let r_kohm_m40 = r_m40 / 1000
let r_kohm_27 = r_27 / 1000
let r_kohm_85 = r_85 / 1000
let tc_residual_pct = 100 * dev_max
echo "r_kohm_m40 = $&r_kohm_m40"
echo "r_kohm_27 = $&r_kohm_27"
echo "r_kohm_85 = $&r_kohm_85"
echo "tc_residual_pct = $&tc_residual_pct"
.endc
.end
