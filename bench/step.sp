Funtick loop step response, calibrated on a free-running VCO copy
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/accuracy.inc"
.include "$ROOT/bench/lock_point.inc"

* stage 0 is the vco copy alone and stage 1 the loop; alterparam and reset switch between them
.param stage=0
.csparam vdd_cs={vdd} low_cs={low_range} f_lock_cs={low_range > 0.5 ? f_low : f_high}
.csparam vctl_start_cs={vctl_lock}

vsupply vdd 0 dc {vdd}
renable vdd enable 1k

* the step is a current from zout into vctl: it flows back through r_z alone and puts no net
* charge on c_out, so vctl jumps by its product with r_z; the control block sets it by the gain
vunit step_unit 0 dc 1

.if (stage < 0.5)
* copy with the clk load of the loop: the phase generator's clock input, one standard-cell
* input and wire; vctl sits behind a copy of r_z (two r_ref in parallel) from the zout source
.include "$ROOT/cells/core/rref.spice"
vcontrol zout 0 dc {vctl_lock}
xrz vctl zout 0 rref
xrz2 vctl zout 0 rref
ginject zout vctl step_unit 0 0
xcopy vdd 0 enable low_range vctl clk funtick_vco
xclkp vdd clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkn 0 clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload clk_buffered clk vdd 0 sg13g2_inv_1
cwire clk 0 20f
vrange range_source 0 dc {vdd*low_range}
rrange range_source low_range 1k
ikick 0 xcopy.ring0 pulse(0 2u 1n 1n 1n 5n 1)
.else
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"
ginject xdut.xcore.zout xdut.vctl step_unit 0 0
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
let cycle = 1/f_lock_cs
let trial = 10*cycle
let t_pause = 12*cycle
let t_copy = 160*cycle
let x0 = vctl_start_cs
let x1 = vctl_start_cs
let f0 = 0
let f_now = 0
let x_next = 0
let from = 0
let count = 0
let mode = 0
let done = 0
let stopped = 0
* a resume that ends before its stop time means the transient stopped; the stop time enters the
* stop command with six digits, so a run that reached it may end up to 5e-6 of it early
let t_now = 0
let f_reference = 0
let t_reference = 0
let t_copy_step = 0
let moved = 0
let edges = 0
* 22.85 nA moved the copy by 5.0 % at tt in the high range (clean-clone CI run of commit bb1b28d)
let probe = 20n
let amplitude = 0
let final = 0
let inside = 0
let t_step = 0
let t_end = 0
* at most 160 cycles to lock before the step (400 at the box points, which start further from
* lock) and 122 nominal cycles after it, so that at least 120 cycles follow the step
let cycles_before = 160
if $?box_point
  let cycles_before = 400
end
let cycles_after = 122
let t_lock = cycles_before*cycle
let t_stop = (cycles_before + cycles_after + 1)*cycle

* the copy runs in trials of ten cycles within one transient that pauses after each; five
* periods from the third cycle of a trial count. Mode 0 is a secant search for the vctl of the
* locked frequency, mode 1 a probe current, mode 2 the step scaled from it, mode 3 the step
* scaled once more when mode 2 moved the copy outside 5.0 +- 0.1 %; a run that stops before a
* pause leaves every loop, since a later resume would start a new transient from zero
save v(clk)
stop when time > $&t_pause
tran $&edge_step $&t_copy 0 $&edge_step
while mode < 4
  * the rising edges after from are counted first, so that a copy too slow for six edges in the
  * window reads 0 Hz instead of failing a meas
  let from = t_pause - 8*cycle
  let up = v(clk) gt half
  let points = length(up)
  let rises = (up[1,points-1] gt up[0,points-2])*(time[1,points-1] gt from)
  let edges = floor(mean(rises)*(points - 1) + 0.5)
  let f_now = 0
  if edges > 5
    meas tran e0 when v(clk)=$&half rise=1 td=$&from
    meas tran e1 when v(clk)=$&half rise=6 td=$&from
    let f_now = 5/(e1 - e0)
  end
  if mode = 0
    if abs(f_now/f_lock_cs - 1) < 1e-3
      let mode = 1
    end
    if count > 9
      let mode = 1
    end
    if mode = 0
      * a copy below half the target moves up by the largest step; otherwise a trial with no
      * slope yet (the first, or one after a slow trial) takes 15 /V, and the rest the secant
      let x_next = x1 + 0.05
      if f_now > 0.5*f_lock_cs
        let x_next = x1 + (f_lock_cs/f_now - 1)/15
        if f0 > 0.5*f_lock_cs
          let x_next = x1 + (f_lock_cs - f_now)*(x1 - x0)/(f_now - f0)
        end
      end
      * each move at most 50 mV and vctl within 0.3 V and vdd - 0.3 V, so that a trial from far
      * off (the box points) cannot send the copy below its floor, where the slope is lost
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
    else
      let f_reference = f_now
      let t_reference = from
      echo "copy: vctl $&x1 V for $&f_now Hz after $&count trials"
      alter ginject gain=$&probe
    end
    let count = count + 1
  else
    if mode = 1
      let amplitude = probe*0.05/(f_now/f_reference - 1)
      echo "copy: the probe moved it to $&f_now Hz, step of $&amplitude A"
      alter ginject gain=$&amplitude
      let mode = 2
    else
      let moved = f_now/f_reference - 1
      let t_copy_step = from
      let mode = mode + 1
      if mode = 3
        if abs(moved - 0.05) > 1e-3
          let amplitude = amplitude*0.05/moved
          echo "copy: the step moved it by $&moved, rescaled to $&amplitude A"
          alter ginject gain=$&amplitude
        else
          let mode = 4
        end
      end
    end
  end
  if mode < 4
    let t_pause = t_pause + trial
    delete all
    stop when time > $&t_pause
    resume
    let t_now = time[length(time) - 1]
    if t_now < t_pause*(1 - 1e-5)
      let stopped = 1
      let mode = 4
    end
  end
end
wrdata copy.txt v(clk)
echo "copy_reference_s = $&t_reference"
echo "copy_step_s = $&t_copy_step"
echo "copy_stop_s = $&t_pause"

* the loop from the near-lock state, with vctl and c_out at the copy's vctl, and no step current
alterparam stage=1
alterparam vctl_lock=$&x1
reset
delete all
save v(clk)

* the step enters once the last 16 periods lie within 0.02 % of their mean in each group of
* four, checked every four cycles from the 24th, or at the cycle limit; the post script checks
* the same 16 periods, the first after 17.5 nominal cycles before the pause
let t_pause = 24*cycle
let done = stopped
stop when time > $&t_pause
if stopped < 1
  tran $&edge_step $&t_stop 0 $&edge_step
end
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
    let t_now = time[length(time) - 1]
    if t_now < t_pause*(1 - 1e-5)
      let stopped = 1
      let done = 1
    end
  end
end
let t_step = t_pause

* the calibrated step, then a fixed run of 122 nominal cycles
if stopped < 1
  alter ginject gain=$&amplitude
  let t_pause = t_step + cycles_after*cycle
  delete all
  stop when time > $&t_pause
  resume
end
let t_end = time[length(time) - 1]
wrdata step.txt v(clk)
echo "step_amps = $&amplitude"
echo "lock_hz = $&f_lock_cs"
echo "step_time_s = $&t_step"
echo "step_stop_s = $&t_end"
.endc
.end
