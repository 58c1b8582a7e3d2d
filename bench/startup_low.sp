Funtick start-up from rest in the low range
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick_core.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/preset.inc"
.param low_range=1 v_lock=0.3 vctl_lock=0.56
.option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e12

* supply through its source resistance, 10 us ramp, enable tied to it
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
renable vdd enable 1k

.control
set num_threads=1
save v(clk)

* from rest
tran 16n 1000u 0 20n uic
wrdata startup_low_ramp.txt v(clk)

* final: a separate run from near lock with the bias running
alter vpreset_on dc=1
tran 16n 320u 0 20n
wrdata startup_low_reference.txt v(clk)
.endc
.end
