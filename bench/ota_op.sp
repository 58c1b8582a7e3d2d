OTA operating point, transconductance and gain with the inputs at the lowest V_R
.param v_r=0.2
* abstol is 1e-14, because at 1e-15 newton does not settle on the kit's psp devices even when
* started from the solution
.option method=gear reltol=1e-6 abstol=1e-14
.csparam iota_cs={iota_bias}

.include "$ROOT/bench/ota_harness.inc"

* starting guesses, first with the loads low and the turn-round branch off
.param guess_load=0.1 guess_turn=0.05
.nodeset v(xota.left)={guess_load} v(xota.right)={guess_load} v(xota.turn)={vdd-guess_turn}

.control
set num_threads=1
* an operating point that newton misses falls back to a transient op, whose default 10 us ends
* before the low-range loads have charged, so it runs for 1 ms
optran 1 1 1 1u 1m 0
op
let vsd = 1000*(v(xota.tail) - v(xota.left))
let idd = -1e6*i(vsupply) - 1e6*iota_cs
echo "vsd_input_mv = $&vsd"
echo "idd_ua = $&idd"
let nodes_low = vector(6)
let nodes_low[0] = v(xota.left)
let nodes_low[1] = v(xota.turn)
let nodes_low[2] = v(xota.up)
let nodes_low[3] = v(xota.down)
let nodes_low[4] = v(xota.cascode_n)
let nodes_low[5] = v(xota.cascode_p)
set plot_low = $curplot

* every sweep starts at the operating point above and steps away from it
dc vdifference 0 2m 0.5m
let above = i(vout)[4]
set above_text = "$&above"
dc vdifference 0 -2m -0.5m
let gm = ($above_text - i(vout)[4])/4m
let gm_us = 1e6*gm
echo "gm_us = $&gm_us"
set gm_text = "$&gm"
dc vout 0.6 0.7 0.1
let high = i(vout)[1]
set high_text = "$&high"
dc vout 0.6 0.5 -0.1
let gout = abs($high_text - i(vout)[1])/0.2
let gain = 20*log10($gm_text/gout)
echo "gain_db = $&gain"

* one state: the operating point stays put through 200 us of transient, and a second start
* from the other side finds the same point
tran 1u 200u
let last = length(time) - 1
let nodes_end = vector(6)
let nodes_end[0] = v(xota.left)[last]
let nodes_end[1] = v(xota.turn)[last]
let nodes_end[2] = v(xota.up)[last]
let nodes_end[3] = v(xota.down)[last]
let nodes_end[4] = v(xota.cascode_n)[last]
let nodes_end[5] = v(xota.cascode_p)[last]
let moved = 1000*vecmax(abs(nodes_end - {$plot_low}.nodes_low))
set moved_text = "$&moved"

alterparam guess_load=0.45
alterparam guess_turn=0.5
reset
op
let nodes_high = vector(6)
let nodes_high[0] = v(xota.left)
let nodes_high[1] = v(xota.turn)
let nodes_high[2] = v(xota.up)
let nodes_high[3] = v(xota.down)
let nodes_high[4] = v(xota.cascode_n)
let nodes_high[5] = v(xota.cascode_p)
let spread = 1000*vecmax(abs(nodes_high - {$plot_low}.nodes_low))
if $moved_text > spread
  let spread = $moved_text
end
echo "state_spread_mv = $&spread"
.endc
.end
