Funtick start-up, high range, from a supply ramp and from enable rising
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=0
.csparam vdd_cs={vdd}

* 10 us supply ramp
vsupply vdd 0 pwl(0 0 10u {vdd})
venable enable_source 0 dc 0
renable enable_source enable 1k
rtie vdd enable 1k

.control
set num_threads=1
save v(clk)

* supply ramp from rest, enable tied to the supply
alter renable r=1e12
tran 4n 150u 0 $&edge_step uic
wrdata startup_ramp.txt v(clk)

* supply up with enable low, then enable rising at 30 us
* from rest rather than from an operating point, because the disabled circuit's operating point does
* not converge at slow_cold, where nodes between off devices carry almost no current
alter rtie r=1e12
alter renable r=1k
alter venable pwl=[ 0 0 30u 0 30.001u $&vdd_cs ]
tran 4n 170u 0 $&edge_step uic
wrdata startup_enable.txt v(clk)
.endc
.end
