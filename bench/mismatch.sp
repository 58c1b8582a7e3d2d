OTA offset and branch-mirror ratio, one mismatch sample
.include "$ROOT/cells/core/mirror.spice"
.param v_r=0.3
* the offset as the input that nulls the output current, in one operating point: the bench
* feedback drives inp until i(vout) is a few fA, where a sweep took 600 iterations a point
.param null_gain=-1e10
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
let offset = v(inp) - v(inn)
let residual = abs(i(vout))
if residual > 1e-12
  echo "the null loop left $&residual A in vout"
  quit 1
end
let error = 100*(ratio - 1 - offset/v_r_cs)
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
echo "error_pct = $&error"
.endc
.end
