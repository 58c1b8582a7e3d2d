OTA operating point, transconductance and gain with the inputs at the lowest V_R
.param v_r=0.2
.option method=gear reltol=1e-6 abstol=1e-15
.csparam iota_cs={iota_bias}

.include "$ROOT/bench/ota_harness.inc"

.control
set num_threads=1
op
let vsd = 1000*(v(xota.tail) - v(xota.left))
let idd = -1e6*i(vsupply) - 1e6*iota_cs
echo "vsd_input_mv = $&vsd"
echo "idd_ua = $&idd"
dc vdifference -2m 2m 0.5m
let gm = (i(vout)[8] - i(vout)[0])/4m
let gm_us = 1e6*gm
echo "gm_us = $&gm_us"
dc vout 0.5 0.7 0.1
let gout = abs(i(vout)[2] - i(vout)[0])/0.2
let gain = 20*log10(dc1.gm/gout)
echo "gain_db = $&gain"
.endc
.end
