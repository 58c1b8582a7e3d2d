* open frequency detector: bias, core and phase generator, clocked from the bench
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick_bias.spice"
.include "$ROOT/cells/funtick_phases.spice"
.include "$ROOT/cells/core/rref.spice"

vsupply vdd 0 dc {vdd}
renable vdd enable 1k
vrange range_source 0 dc {vdd*low_range}
rrange range_source low_range 1k

xbias vdd 0 enable low_range ibranch iota funtick_bias
xdut vdd 0 enable low_range ibranch iota share_a reset_a share_b reset_b track transfer vctl funtick_core
xphases vdd 0 enable low_range clk share_a reset_a share_b reset_b track transfer funtick_phases

* wire estimates on the phase lines, as in the top level
cwsa share_a 0 20f
cwra reset_a 0 20f
cwsb share_b 0 20f
cwrb reset_b 0 20f
cwtr track 0 20f
cwtf transfer 0 20f

* bench clock through a kit buffer, loaded as the pin is; high from T/4 to 3T/4, so that every
* multiple of the period falls in the middle of reset
.param clock_period=0.5u clock_edge=1n
* the source's breakpoints start every clock edge at a short step, so the low range's null keeps
* a largest step of 8 ns (the high range's is the whole circuit's edge_step)
.csparam null_step_low=8n
vclock clock_source 0 pulse(0 {vdd} {clock_period/4 - clock_edge/2} {clock_edge} {clock_edge}
+ {clock_period/2 - clock_edge} {clock_period})
xclock clk clock_source vdd 0 sg13g2_buf_1
xload clk_buffered clk vdd 0 sg13g2_inv_1
cwire clk 0 20f

* vctl held, so the source takes the ota's output current; zout sits at vctl and r_z carries none.
* 0.55 V lies among the lock voltages of the drift points, over which the null moves by under 0.05 %
.param vctl_hold=0.55
vhold vctl 0 dc {vctl_hold}

* start of each run at mid-reset: vc and the holds, which only off switches define at dc; v_r is
* left to the operating point
.param vc_start=0.3 held_c_start=0.3 held_r_start=0.3
.ic v(xdut.vc)={vc_start} v(xdut.xholdc.hold1)={held_c_start} v(xdut.hold2_c)={held_c_start}
+ v(xdut.xholdr.hold1)={held_r_start} v(xdut.hold2_r)={held_r_start}

* r_ref at the branch current and one slice capacitor on a 1 V/us ramp, for the first guess;
* the whole circuit has no operating point of its own, so no ac analysis can read the capacitor
xrref_copy copy_top 0 0 rref
iref_copy 0 copy_top dc 1.2u
xcap_copy cap_top 0 cap_cmim w=36.46u l=36.46u
vcap_copy cap_top 0 pwl(0 0 1u 1)

* at tt, 27 C and 1.2 V: 1/(slices r_ref c_slice) over the null, and vc at mid-reset over hold2_c
* at the fixed point, both for the first guess
.csparam null_factor_high=1.0160 null_factor_low=1.0028 null_spread_high=1.0255 null_spread_low=1.1958

* ratios a cycle of the decaying parts of the held voltages, the same at every corner, since each is a
* ratio of capacitors or of r_ref c_r to the period: vc's own pole and the holds' sharing on the c
* side, v_r's pole and the holds' on the r side
.csparam null_pole_c_high=0.915 null_pole_c_low=0.595 null_pole_hold=0.33
.csparam null_pole_r_high=0.76 null_pole_r_low=0.35 null_pole_hold_r_high=0.25 null_pole_hold_r_low=0.05
