Funtick loop step response, calibrated on a free-running VCO copy
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/accuracy.inc"
.include "$ROOT/bench/lock_point.inc"

* stage 0 is the vco copy alone and stage 1 the loop; alterparam and reset switch between them
.param stage=0 ictl_found=0.2
.csparam vdd_cs={vdd} low_cs={low_range} f_lock_cs={low_range > 0.5 ? f_low : f_high}
.csparam vctl_start_cs={vctl_lock}

vsupply vdd 0 dc {vdd}
renable vdd enable 1k
vbase inject_base 0 dc {ictl_found}

.if (stage < 0.5)
* copy with the clk load of the loop: the phase generator's clock input, one standard-cell
* input and wire
vcontrol vctl 0 dc {vctl_lock}
xcopy vdd 0 enable low_range vctl clk funtick_vco
xclkp vdd clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkn 0 clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload clk_buffered clk vdd 0 sg13g2_inv_1
cwire clk 0 20f
vrange range_source 0 dc {vdd*low_range}
rrange range_source low_range 1k
ikick 0 xcopy.ring0 pulse(0 2u 1n 1n 1n 5n 1)

* the injection stays open while vctl is searched, and is closed at ictl's mean voltage
vunit step_unit 0 dc 1
einject inject inject_base step_unit 0 0
rinject inject xcopy.ictl 1e15
.else
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"

* the step enters when the control block alters the source's gain
vunit step_unit 0 dc 1
einject inject inject_base step_unit 0 0
rinject inject xdut.xvco.ictl 10meg
.endif

.control
set num_threads=1

* the box points of make box set box_point in the simulator's start-up file; each starts from
* the near-lock state and targets the locked frequency of the corner that shares its process and
* temperature (fast_hot for ff at 85 C, slow_cold for ss at -40 C), because the loop holds its
* frequency over the supply
if $?box_point
  if vdd_cs < 1.14
    alterparam corner=2
  else
    alterparam corner=1
  end
  reset
end

* every vector is made before the first analysis, so that it lives in the const plot through
* the reset
let half = vdd_cs/2
let largest = edge_step + low_cs*(edge_step_low - edge_step)
let cycle = 1/f_lock_cs
let trial = 10*cycle
let t_pause = 12*cycle
let t_copy = 100*cycle
let x0 = vctl_start_cs
let x1 = vctl_start_cs
let f0 = 0
let f_now = 0
let x_next = 0
let from = 0
let count = 0
let done = 0
let f_reference = 0
let t_reference = 0
let ictl_mean = 0
let probe = 25m/(1 + 7*low_cs)
let amplitude = 0
let final = 0
let inside = 0
let t_step = 0
let t_end = 0
* at most 160 cycles to lock before the step (400 at the box points, which start further from
* lock) and 64 after it
let cycles_before = 160
if $?box_point
  let cycles_before = 400
end
let t_lock = cycles_before*cycle
let t_stop = (cycles_before + 65)*cycle

* secant search on the copy for the vctl of the locked frequency, in trials of ten cycles within
* one transient that pauses after each; five periods from the third cycle of a trial count
save v(clk) v(xcopy.ictl)
stop when time > $&t_pause
tran $&edge_step $&t_copy 0 $&largest
while done < 1
  let from = t_pause - 8*cycle
  meas tran e0 when v(clk)=$&half rise=1 td=$&from
  meas tran e1 when v(clk)=$&half rise=6 td=$&from
  let f_now = 5/(e1 - e0)
  if abs(f_now/f_lock_cs - 1) < 1e-3
    let done = 1
  end
  if count > 9
    let done = 1
  end
  if done < 1
    * the first trial has no slope yet, so it takes 15 /V
    let x_next = x1 + (f_lock_cs/f_now - 1)/15
    if count > 0
      let x_next = x1 + (f_lock_cs - f_now)*(x1 - x0)/(f_now - f0)
    end
    * each move at most 50 mV and vctl within 0.3 V and vdd - 0.3 V, so that a trial from far off
    * (the box points) cannot send the copy below its floor, where the slope is lost
    if x_next > x1 + 0.05
      let x_next = x1 + 0.05
    end
    if x_next < x1 - 0.05
      let x_next = x1 - 0.05
    end
    if x_next < 0.3
      let x_next = 0.3
    end
    if x_next > vdd_cs - 0.3
      let x_next = vdd_cs - 0.3
    end
    let x0 = x1
    let f0 = f_now
    let x1 = x_next
    alter vcontrol dc=$&x1
    let t_pause = t_pause + trial
    delete all
    stop when time > $&t_pause
    resume
  end
  let count = count + 1
end
let f_reference = f_now
let t_reference = from
meas tran ictl_v avg v(xcopy.ictl) from=$&from to=$&t_pause
let ictl_mean = ictl_v
echo "copy: vctl $&x1 V for $&f_now Hz after $&count trials, ictl $&ictl_mean V"

* a probe of about the step's size, since a 0.1 V probe scaled down moved the copy by 5.46 %
alter vbase dc=$&ictl_mean
alter rinject r=10meg
alter einject gain=$&probe
let t_pause = t_pause + trial
delete all
stop when time > $&t_pause
resume
let from = t_pause - 8*cycle
meas tran e0 when v(clk)=$&half rise=1 td=$&from
meas tran e1 when v(clk)=$&half rise=6 td=$&from
let f_now = 5/(e1 - e0)
let amplitude = probe*0.05/(f_now/f_reference - 1)
echo "copy: the probe moved it to $&f_now Hz, step of $&amplitude V"

* the calibrated step on the copy, for the post script's check
alter einject gain=$&amplitude
let t_pause = t_pause + trial
delete all
stop when time > $&t_pause
resume
wrdata copy.txt v(clk)
echo "copy_reference_s = $&t_reference"
let from = t_pause - 8*cycle
echo "copy_step_s = $&from"
echo "copy_stop_s = $&t_pause"

* the loop from the near-lock state, with vctl and c_out at the copy's vctl, and no injected
* current until the step
alterparam stage=1
alterparam ictl_found=$&ictl_mean
alterparam vctl_lock=$&x1
reset
delete all
save v(clk)

* the step enters once the last 16 periods lie within 0.02 % of their mean in each group of
* four, checked every four cycles from the 24th, or at the cycle limit; the post script checks
* the same 16 periods, the first after 17.5 nominal cycles before the pause
let t_pause = 24*cycle
let done = 0
stop when time > $&t_pause
tran $&edge_step $&t_stop 0 $&largest
while done < 1
  let from = t_pause - 17.5*cycle
  meas tran e0 when v(clk)=$&half rise=1 td=$&from
  meas tran e1 when v(clk)=$&half rise=17 td=$&from
  let final = (e1 - e0)/16
  let inside = 1
  let count = 1
  while count < 17
    meas tran e1 when v(clk)=$&half rise=$&count td=$&from
    let count = count + 4
    meas tran e2 when v(clk)=$&half rise=$&count td=$&from
    if abs((e2 - e1)/(4*final) - 1) > 2e-4
      let inside = 0
    end
  end
  if inside > 0
    let done = 1
  end
  if t_pause > t_lock
    let done = 1
  end
  if done < 1
    let t_pause = t_pause + 4*cycle
    delete all
    stop when time > $&t_pause
    resume
  end
end
let t_step = t_pause

* the calibrated step, then at most 64 cycles; the run ends when its last 16 periods lie within
* 0.2 % of the final period, checked every four cycles from 32 cycles after the step
alter einject gain=$&amplitude
let t_pause = t_step + 32*cycle
let done = 0
while done < 1
  delete all
  stop when time > $&t_pause
  resume
  if t_pause > t_step + 64*cycle
    let done = 1
  else
    let from = t_pause - 17.5*final
    meas tran e0 when v(clk)=$&half rise=1 td=$&from
    let inside = 1
    let count = 2
    while count < 18
      meas tran e1 when v(clk)=$&half rise=$&count td=$&from
      if abs((e1 - e0)/final - 1) > 2e-3
        let inside = 0
      end
      let e0 = e1
      let count = count + 1
    end
    if inside > 0
      let done = 1
    end
    let t_pause = t_pause + 4*cycle
  end
end
let t_end = time[length(time) - 1]
wrdata step.txt v(clk)
echo "step_volts = $&amplitude"
echo "lock_hz = $&f_lock_cs"
echo "step_time_s = $&t_step"
echo "step_stop_s = $&t_end"
.endc
.end
