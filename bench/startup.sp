Funtick start-up, high range, from a supply ramp and from enable rising
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick_core.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/preset.inc"
.param low_range=0 v_lock=0.3 vctl_lock=0.56
.option method=gear reltol=1e-3 gmin=1e-10 rshunt=1e12
.csparam vdd_cs={vdd}

* supply through its source resistance, 10 us ramp
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
venable enable_source 0 dc 0
renable enable_source enable 1k
rtie vdd enable 1k

.control
set num_threads=1
save v(clk)

* supply ramp from rest, enable tied to the supply
alter venable dc=0
alter rtie r=1k
alter renable r=1e12
tran 4n 200u 0 5n uic
wrdata startup_ramp.txt v(clk)

* supply up, enable low for 2 us, then rising
alter vsupply pwl=[ 0 $&vdd_cs 1 $&vdd_cs ]
alter rtie r=1e12
alter renable r=1k
alter venable pwl=[ 0 0 2u 0 2.001u $&vdd_cs ]
tran 4n 152u 0 5n
wrdata startup_enable.txt v(clk)

* final: a separate run from near lock with the bias running
alter vpreset_on dc=1
alter venable pwl=[ 0 $&vdd_cs 1 $&vdd_cs ]
tran 4n 60u 0 5n
wrdata startup_reference.txt v(clk)
.endc
.end
