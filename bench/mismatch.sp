OTA offset and branch-mirror ratio, one mismatch sample
.param v_r=0.3
.option method=gear reltol=1e-6 abstol=1e-15
.csparam v_r_cs={v_r}

.include "$ROOT/bench/ota_harness.inc"

* branch mirror with both branches held at v_r
ibranch pgate 0 dc 1.2u
xmirror vdd pgate vr vc mirror
vvr vr 0 dc {v_r}
vvc vc 0 dc {v_r}

.control
set num_threads=1
op
let ratio = i(vvc)/i(vvr)
dc vdifference -20m 20m 0.2m
meas dc offset when i(vout)=0
let error = 100*(op1.ratio - 1 - offset/v_r_cs)
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
echo "error_pct = $&error"
.endc
.end
