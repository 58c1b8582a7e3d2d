OTA output range and balance current at out
.param v_r=0.3
.option method=gear abstol=1e-14
.csparam vdd_cs={vdd}

.include "$ROOT/bench/ota_harness.inc"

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
