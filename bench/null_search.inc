* null of the detector, the clock frequency at which the ota's output current averages zero over
* whole cycles; set null_supply, null_range and null_temperature (below -273 keeps the deck's own)
* before the include, and read null_frequency after it

* every vector is made here, before the deck's first analysis, so that it lives in the const plot;
* one first made after an analysis is lost with that analysis's plot
setplot const
let null_vr = 0
let null_resistance = 0
let null_capacitance = 0
let null_last = 0
let null_guess = 0
let null_frequency = 0
let null_period = 0
let null_stop = 0
let null_time = 0
let null_k = 0
let null_series = 0
let null_samples = vector(3)
let null_vc = vector(3)
let null_held_c = vector(3)
let null_held_r = vector(3)
let null_slow = 0
let null_fast = 0
let null_slow_part = 0
let null_fast_part = 0
let null_fixed = vector(3)
let null_trial = vector(2)
let null_current = vector(2)
let null_report = 0
let null_slices = 1 + 7*null_range
let null_step = edge_step + null_range*(null_step_low - edge_step)
let null_factor = null_factor_high + null_range*(null_factor_low - null_factor_high)
let null_spread = null_spread_high + null_range*(null_spread_low - null_spread_high)
let null_pole_c = null_pole_c_high + null_range*(null_pole_c_low - null_pole_c_high)
let null_pole_r = null_pole_r_high + null_range*(null_pole_r_low - null_pole_r_high)
let null_pole_hold_r = null_pole_hold_r_high + null_range*(null_pole_hold_r_low - null_pole_hold_r_high)
save v(xdut.vc) v(xdut.hold2_c) v(xdut.hold2_r) v(xdut.vr) i(vhold) v(copy_top) i(vcap_copy)
alterparam vdd=$&null_supply
alterparam low_range=$&null_range

* v_r, r_ref and one slice capacitor from the operating point
alterparam clock_period=1u
reset
if null_temperature > -273
  option temp=$&null_temperature
end
tran $&null_step 10n 0 $&null_step
let null_last = length(i(vcap_copy)) - 1
let null_vr = v(xdut.vr)[0]
let null_resistance = v(copy_top)[0]/1.2u
let null_capacitance = abs(i(vcap_copy)[null_last])/1e6
let null_guess = 1/(null_factor*null_slices*null_resistance*null_capacitance)

* three cycles at the guess from a start near its fixed point; the fixed point of each held
* voltage then follows from its three samples and its two known poles
let null_period = 1/null_guess
let null_stop = 3*null_period + null_step
alterparam clock_period=$&null_period
let null_time = null_vr*null_spread
alterparam vc_start=$&null_time
alterparam held_c_start=$&null_vr
alterparam held_r_start=$&null_vr
reset
if null_temperature > -273
  option temp=$&null_temperature
end
tran $&null_step $&null_stop 0 $&null_step
let null_k = 0
while null_k < 3
  let null_time = (null_k + 1)*null_period
  meas tran null_sample_vc find v(xdut.vc) at=$&null_time
  meas tran null_sample_held_c find v(xdut.hold2_c) at=$&null_time
  meas tran null_sample_held_r find v(xdut.hold2_r) at=$&null_time
  let null_vc[null_k] = null_sample_vc
  let null_held_c[null_k] = null_sample_held_c
  let null_held_r[null_k] = null_sample_held_r
  let null_k = null_k + 1
end
let null_series = 0
while null_series < 3
  let null_slow = null_pole_c
  let null_fast = null_pole_hold
  if null_series = 0
    let null_samples = null_vc
  end
  if null_series = 1
    let null_samples = null_held_c
  end
  if null_series = 2
    let null_samples = null_held_r
    let null_slow = null_pole_r
    let null_fast = null_pole_hold_r
  end
  let null_slow_part = (null_samples[2] - null_samples[1] - null_fast*(null_samples[1] - null_samples[0]))/(null_slow*(null_slow - 1)*(null_slow - null_fast))
  let null_fast_part = (null_samples[2] - null_samples[1] - null_slow*(null_samples[1] - null_samples[0]))/(null_fast*(null_fast - 1)*(null_fast - null_slow))
  let null_fixed[null_series] = null_samples[2] - null_slow_part*null_slow^3 - null_fast_part*null_fast^3
  let null_series = null_series + 1
end
let null_report = null_fixed
echo "null fixed point at $&null_guess Hz: vc, hold2_c and hold2_r $&null_report V"

* two trials of two cycles, each from the fixed point scaled to its period, with the ota's current
* averaged over the second cycle; the second trial is at the frequency that the held voltages predict
let null_trial[0] = null_guess
let null_trial[1] = null_guess*null_fixed[1]/null_fixed[2]
if abs(null_trial[1]/null_guess - 1) < 2e-3
  let null_trial[1] = null_guess*(1 - 2e-3)
  if null_fixed[1] > null_fixed[2]
    let null_trial[1] = null_guess*(1 + 2e-3)
  end
end
let null_k = 0
while null_k < 2
  let null_period = 1/null_trial[null_k]
  let null_stop = 2*null_period + null_step
  alterparam clock_period=$&null_period
  let null_time = null_fixed[0]*null_guess/null_trial[null_k]
  alterparam vc_start=$&null_time
  let null_time = null_fixed[1]*null_guess/null_trial[null_k]
  alterparam held_c_start=$&null_time
  let null_time = null_fixed[2]
  alterparam held_r_start=$&null_time
  reset
  if null_temperature > -273
    option temp=$&null_temperature
  end
  tran $&null_step $&null_stop 0 $&null_step
  let null_time = 2*null_period
  meas tran null_charge integ i(vhold) from=$&null_period to=$&null_time
  let null_current[null_k] = null_charge/null_period
  let null_report = null_trial[null_k]
  let null_time = null_current[null_k]
  echo "null trial at $&null_report Hz: ota current $&null_time A"
  let null_k = null_k + 1
end

* secant in the period, to which the held voltages are proportional
let null_period = 1/null_trial[0] - null_current[0]*(1/null_trial[1] - 1/null_trial[0])/(null_current[1] - null_current[0])
let null_frequency = 1/null_period
echo "null at $&null_frequency Hz"
