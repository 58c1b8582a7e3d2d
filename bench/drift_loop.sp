Funtick closed-loop drift at one supply and temperature against 1.2 V and 27 C
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/cells/core/rref.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"
.include "$ROOT/bench/accuracy.inc"
.include "$ROOT/bench/drift_point.inc"
.csparam range_cs={low_range}

vsupply vdd 0 dc {vdd}
renable vdd enable 1k

* 90 and 47 cycles at the slowest corner frequencies; each run starts from its own
* near-lock state, and the reference uses the same models with only supply and temperature changed
.control
set num_threads=1
save v(clk) v(clk_copy) v(xdut.xcore.vr) v(copy_top) i(vcap_copy)
let slices = 1 + 7*range_cs
let lock_factor = drift_factor_high + range_cs*(drift_factor_low - drift_factor_high)
let t_stop = 60u + range_cs*190u
let cycle = slices/2meg
let t_copy = 6*cycle
let t_first = 4u + range_cs*(t_copy - 4u)
let t_settled = t_first - 1u

* every vector is made here, before the first analysis, so that it lives in the const plot;
* one first made after an analysis would be lost with that analysis's plot
let pass = 0
let half = 0
let vr_found = 0
let r_found = 0
let c_found = 0
let f_target = 0
let copy_volts = 0
let range_volts = 0
let x0 = 0
let x1 = 0
let f0 = 0
let f1 = 0
let f_now = 0
let error = 0
let x_next = 0
let count = 0
let done = 0
while pass < 2
  * the reference starts from the same state in every run, whatever the point found
  if pass > 0
    alterparam vdd=1.2
    alterparam v_lock=0.3
    alterparam vctl_lock=0.55
    reset
    option temp=27
  end
  let copy_volts = vdd_cs + pass*(1.2 - vdd_cs)
  let range_volts = copy_volts*range_cs
  let half = copy_volts/2

  * expected lock frequency from r_ref and a slice capacitor, with both oscillators unpowered
  alter vsupply dc=0
  alter vload dc=0
  alter vrange dc=0
  alter vcopy_supply dc=0
  alter vcopy_range dc=0
  op
  let r_found = v(copy_top)/1.2u
  ac lin 1 1meg 1meg
  let c_found = abs(imag(i(vcap_copy)))/(2*pi*1meg)
  let f_target = 1/(lock_factor*slices*r_found*c_found)

  * secant search for the vctl that gives it on the copy; the loop runs beside it, because the
  * whole circuit has no operating point, so v_r is read from the first trial
  alter vcopy_supply dc=$&copy_volts
  alter vcopy_range dc=$&range_volts
  alter vsupply dc=$&copy_volts
  alter vload dc=$&copy_volts
  alter vrange dc=$&range_volts
  let x0 = 0.55
  let x1 = 0.58
  let count = 0
  let done = 0
  while done < 1
    if count = 0
      alter vcopy_control dc=$&x0
      tran $&edge_step $&t_first 0 $&edge_step
      meas tran v_r avg v(xdut.xcore.vr) from=$&t_settled to=$&t_first
      let vr_found = v_r
    else
      alter vcopy_control dc=$&x1
      tran $&edge_step $&t_copy 0 $&edge_step
    end

    * a copy too slow for the window keeps this low figure
    let f_now = 1e3
    meas tran e0 when v(clk_copy)=$&half rise=2
    meas tran e1 when v(clk_copy)=$&half rise=5
    let f_now = 3/(e1 - e0)
    if count = 0
      let f0 = f_now
    else
      let f1 = f_now
      let error = f1/f_target - 1
      if abs(error) < 2e-3
        let done = 1
      else
        * two trials too slow to measure give no slope, so the next one steps up
        let x_next = x1 + 0.02
        if abs(f1 - f0) > 0
          let x_next = x1 + (f_target - f1)*(x1 - x0)/(f1 - f0)
        end
        let x0 = x1
        let f0 = f1
        let x1 = x_next
      end
      if count > 5
        let done = 1
      end
    end
    let count = count + 1
  end
  echo "pass $&pass: v_r $&vr_found V, target $&f_target Hz, vctl $&x1 V, copy $&f1 Hz after $&count trials"

  * loop from that state, the copy unpowered
  alterparam v_lock=$&vr_found
  alterparam vctl_lock=$&x1
  reset
  if pass > 0
    option temp=27
  end
  alter vcopy_supply dc=0
  alter vcopy_range dc=0
  tran $&edge_step $&t_stop 0 $&edge_step
  if pass = 0
    wrdata drift_point.txt v(clk)
  else
    wrdata drift_reference.txt v(clk)
  end
  let pass = pass + 1
end
.endc
.end
