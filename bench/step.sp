Funtick loop step response, calibrated on a free-running VCO copy
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"
.include "$ROOT/bench/accuracy.inc"
.include "$ROOT/bench/lock_point.inc"
* injection base at ictl's own voltage at lock (lock runs at each corner), so that no current
* flows into the ring's control node before the step
.param v_ictl={low_range > 0.5 ? (vdd < 1.14 ? 0.226 : (vdd > 1.26 ? 0.039 : 0.125))
+ : (vdd < 1.14 ? 0.278 : (vdd > 1.26 ? 0.118 : 0.191))}
.param cycle={1/(1.5meg/(1+7*low_range))}
.param t_step={64*cycle} t_stop={t_step+95*cycle}
.csparam cycle_cs={cycle} t_step_cs={t_step} t_stop_cs={t_stop} vdd_cs={vdd} low_cs={low_range}

vsupply vdd 0 dc {vdd}
renable vdd enable 1k

* copy of the vco with its own phase generator and pin load
xcopy vdd 0 enable low_range vctl_copy clk_copy funtick_vco
xcopy_phases vdd 0 enable low_range clk_copy sa_copy ra_copy sb_copy rb_copy tr_copy tf_copy funtick_phases
xcopy_load clk_copy_buffered clk_copy vdd_load 0 sg13g2_inv_1
ccopy_wire clk_copy 0 20f
ikick_copy 0 xcopy.ring0 pulse(0 2u 1n 1n 1n 5n 1)

* copy's vctl follows the loop, then is held from just before the step
.model hold_switch sw vt=1 vh=0.1 ron=1k roff=1e15
ecopy copy_follow 0 xdut.vctl 0 1
shold copy_follow vctl_copy hold_control 0 hold_switch
chold vctl_copy 0 100p
vhold hold_control 0 pwl(0 2 {t_step-cycle} 2 {t_step-cycle+1n} 0)

* current step into ictl through 10 Mohm, the same on the loop and the copy
vunit step_unit 0 pwl(0 0 {t_step} 0 {t_step+10n} 1)
vbase inject_base 0 dc {v_ictl}
estep_loop inject_loop inject_base step_unit 0 0
estep_copy inject_copy inject_base step_unit 0 0.025
rinject_loop inject_loop xdut.xvco.ictl 10meg
rinject_copy inject_copy xcopy.ictl 10meg

.control
set num_threads=1
save v(clk) v(clk_copy)
let half = vdd_cs/2
let largest = edge_step + low_cs*(edge_step_low - edge_step)

* calibration run: 25 mV (2.5 nA) on the copy alone, near the size of the step, because a
* 0.1 V calibration scaled down moved the copy by 5.46 %
let t_cal = t_step_cs + 16*cycle_cs
tran 2n $&t_cal 0 $&largest
let before = t_step_cs - 12*cycle_cs
let after = t_step_cs + 4*cycle_cs
meas tran b0 when v(clk_copy)=$&half rise=1 td=$&before
meas tran b1 when v(clk_copy)=$&half rise=11 td=$&before
meas tran a0 when v(clk_copy)=$&half rise=1 td=$&after
meas tran a1 when v(clk_copy)=$&half rise=11 td=$&after
let moved = (b1 - b0)/(a1 - a0) - 1
let amplitude = 0.025*0.05/moved
echo "calibration moved $&moved for 25 mV, step of $&amplitude V"
* kept as text, because the stepped run's plot no longer holds the vector
set step_volts = "$&amplitude"

* stepped run: the calibrated step on both
alter @estep_loop[gain] = amplitude
alter @estep_copy[gain] = amplitude
tran 2n $&t_stop_cs 0 $&largest
wrdata step.txt v(clk) v(clk_copy)
echo "step_volts = $step_volts"
echo "step_time_s = $&t_step_cs"
echo "step_stop_s = $&t_stop_cs"
.endc
.end
