OTA output current over the held difference, with the start-up assist
.param v_r=0.3
.option method=gear abstol=1e-14

.include "$ROOT/bench/ota_harness.inc"

.control
set num_threads=1
dc vdifference -100m 100m 2m
let iout = 1e6*i(vout)
let raise_ua = iout[100]
let lower_ua = -iout[0]
let near_na = 1000*iout[55]
echo "raise_ua = $&raise_ua"
echo "lower_ua = $&lower_ua"
echo "at_10mv_na = $&near_na"
.endc
.end
