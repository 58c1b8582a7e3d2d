OTA output current over the held difference, with the start-up assist
.param iota_bias={100n/(1+7*low_range)} v_r=0.3
.option method=gear abstol=1e-14

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}
vcommon common 0 dc {v_r}
vdifference inp common dc 0
rinn common inn 1
vout out 0 dc 0.6
vnegative negative 0 dc -100
riota iota negative {100/iota_bias}
xota vdd 0 inp inn out iota enable ota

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
