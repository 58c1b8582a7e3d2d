OTA output range and balance current at out
.param iota_bias={100n/(1+7*low_range)} v_r=0.3
.option method=gear abstol=1e-14
.csparam vdd_cs={vdd}

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}
vcommon common 0 dc {v_r}
vdifference inp common dc 0
rinn common inn 1
vout out 0 dc 0.6
vnegative negative 0 dc -100
riota iota negative {100/iota_bias}
xota vdd 0 inp inn out iota enable ota

* the range is where 10 mV of input still gives half the current it gives mid-window
.control
set num_threads=1
let top = vdd_cs - 0.02
op
let balance = 1e9*i(vout)
echo "balance_na = $&balance"
alter vdifference dc=10m
dc vout 0.02 $&top 0.01
let half = 0.5*i(vout)[58]
meas dc out_max_v when i(vout)=$&half cross=last
alter vdifference dc=-10m
dc vout 0.02 $&top 0.01
let half = 0.5*i(vout)[58]
meas dc out_min_v when i(vout)=$&half cross=1
let headroom = 1000*(dc1.out_max_v - (vdd_cs - 0.35))
let footroom = 1000*(0.4 - out_min_v)
echo "headroom_mv = $&headroom"
echo "footroom_mv = $&footroom"
.endc
.end
