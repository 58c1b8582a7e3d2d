Funtick locked frequency and power, both ranges
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=0
.include "$ROOT/bench/lock_point.inc"

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}

* 90 and 47 cycles at the slowest corner frequencies, 1.5 MHz and 187 kHz; from the
* near-lock start the loop settles within 0.1 % in about 40 and 20 cycles
.control
set num_threads=1
save v(clk) i(vsupply) v(xdut.xcore.hold2_c) v(xdut.xcore.hold2_r)
tran 2n 60u 0 $&edge_step
wrdata lock_high.txt v(clk) i(vsupply) v(xdut.xcore.hold2_c) v(xdut.xcore.hold2_r)
alterparam low_range=1
reset
tran 16n 250u 0 $&edge_step_low
wrdata lock_low.txt v(clk) i(vsupply) v(xdut.xcore.hold2_c) v(xdut.xcore.hold2_r)
.endc
.end
