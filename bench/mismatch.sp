OTA offset and branch-mirror ratio, one mismatch sample
.include "$ROOT/cells/core/mirror.spice"
.param v_r=0.3
* reltol 1e-5 moved no offset of 20 samples by more than 12 uV against 1e-6, in a third of the iterations
.option method=gear reltol=1e-5 abstol=1e-15
.csparam v_r_cs={v_r}

.include "$ROOT/bench/ota_harness.inc"

* branch mirror with both branches held at v_r
ibranch pgate 0 dc 1.2u
xmirror vdd pgate vr vc mirror
vvr vr 0 dc {v_r}
vvc vc 0 dc {v_r}

.control
set num_threads=1

* the offset is the input that nulls the output current, found by secant steps between
* operating points, because a 201-point sweep took 600 iterations a point
op
let ratio = i(vvc)/i(vvr)
set ratio_text = "$&ratio"
let current = i(vout)
set x_old = 0
set i_old = "$&current"
alter vdifference dc = 1m
op
let current = i(vout)
set x_new = 1e-3
set i_new = "$&current"
let slope = (($i_new) - ($i_old))/1e-3
set slope_text = "$&slope"
repeat 8
  let change = ($i_new) - ($i_old)
  if abs(change) > 1e-16
    let x_next = ($x_new) - ($i_new)*(($x_new) - ($x_old))/change
    set x_old = "$x_new"
    set i_old = "$i_new"
    set x_new = "$&x_next"
    alter vdifference dc = $x_new
    op
    let current = i(vout)
    set i_new = "$&current"
  end
end
* operating points that fall back to a transient op scatter by a few pA, so the search is judged
* by the input error that its last output current stands for, at most 20 uV (0.007 % of V_R);
* where the fallbacks land in different states the sweep decides
let residual = abs(($i_new)/($slope_text))
if residual > 20e-6
  echo "the secant steps left an input error of $&residual V, so the input is swept"
  alter vdifference dc = 0
  dc vdifference -20m 20m 0.2m
  meas dc crossing when i(vout)=0
  set x_new = "$&crossing"
end
let offset = $x_new
let error = 100*($ratio_text - 1 - offset/v_r_cs)
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
echo "error_pct = $&error"
.endc
.end
