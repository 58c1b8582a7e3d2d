Funtick start-up from rest in the low range
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=1

* 10 us supply ramp, enable tied to it
vsupply vdd 0 pwl(0 0 10u {vdd})
renable vdd enable 1k

.control
set num_threads=1
save v(clk)

* from rest
tran 16n 850u 0 $&edge_step_low uic
wrdata startup_low_ramp.txt v(clk)
.endc
.end
