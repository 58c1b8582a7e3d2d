Funtick locked frequency and power, both ranges
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=0
.include "$ROOT/bench/lock_point.inc"
.csparam stop_high=25u stop_low=150u

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}

* 40 and 30 cycles at the slowest corner frequencies, 1.6 MHz and 200 kHz: the last 32 and 24 judge
* the lock, and the corner's own near-lock state leaves the loop within 0.1 % before them
.control
set num_threads=1
save v(clk) i(vsupply) v(xdut.xcore.hold2_c) v(xdut.xcore.hold2_r)
tran 2n $&stop_high 0 $&edge_step
wrdata lock_high.txt v(clk) i(vsupply) v(xdut.xcore.hold2_c) v(xdut.xcore.hold2_r)
alterparam low_range=1
reset
tran 16n $&stop_low 0 $&edge_step
wrdata lock_low.txt v(clk) i(vsupply) v(xdut.xcore.hold2_c) v(xdut.xcore.hold2_r)
echo "stop_high_s = $&stop_high"
echo "stop_low_s = $&stop_low"
.endc
.end
