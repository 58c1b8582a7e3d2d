Funtick start-up as an SoC integrator connects it, high range
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/accuracy.inc"

* regulator output
* an always-on LDO sized for a few milliamperes has a closed-loop output
* resistance of a few ohms, rising towards 10 ohm above its loop bandwidth;
* 10 ohm is the worse end, seen at the clock's edges. 100 pF is the
* domain's decoupling, which the LDO needs as its output capacitor.
vregulator regulator 0 pwl(0 0 10u {vdd})
rregulator regulator vdd 10
cdecouple vdd 0 100p

* static pins from tie cells through buffers
xtiehi enable_tie vdd 0 sg13g2_tiehi
xtielo range_tie vdd 0 sg13g2_tielo
xenable_buffer enable enable_tie vdd 0 sg13g2_buf_1
xrange_buffer low_range range_tie vdd 0 sg13g2_buf_1

xdut vdd 0 enable low_range clk funtick

* first flip-flop of the clock's user, as a divider by two
xreset_tie reset_tie vdd 0 sg13g2_tiehi
xdivider divided divided_b clk divided_b reset_tie vdd 0 sg13g2_dfrbp_1
cwire clk 0 20f

.control
set num_threads=1
save v(clk) v(vdd)
tran 4n 160u 0 $&edge_step uic
wrdata soc_start.txt v(clk) v(vdd)
.endc
.end
