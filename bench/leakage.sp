Off-state current into the core's held nodes at lock, as a frequency error
.include "$ROOT/cells/core/mirror.spice"
.include "$ROOT/cells/core/rref.spice"
.param v_r=0.3 vctl_lock=0.56 iota_bias={100n/(1+7*low_range)}
.param period={0.5u*(1+7*low_range)} c_sw={2p*(1+7*low_range)}
* abstol is 1e-14, because at 1e-15 newton does not settle on the kit's psp devices and every
* operating point fell back to a transient op
.option method=gear reltol=1e-6 abstol=1e-14
.csparam v_r_cs={v_r} vdd_cs={vdd} range_cs={low_range} period_cs={period} c_sw_cs={c_sw}

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}
vrange low_range 0 dc {vdd*low_range}
iota iota 0 dc {iota_bias}

* the branch mirror runs, and a copy of it at the same drain voltages takes its current out of vc and vr
ibranch ibranch 0 dc 2.4u
xmirror_copy vdd ibranch mirror_r mirror_c mirror
vmirror_r mirror_r 0 dc {v_r}
emirror_c mirror_c 0 xcore.vc 0 1

xcore vdd 0 enable low_range ibranch iota share_a reset_a share_b reset_b track transfer vctl funtick_core

* phases, set for each state in the control block
vshare_a share_a 0 dc 0
vreset_a reset_a 0 dc 0
vshare_b share_b 0 dc 0
vreset_b reset_b 0 dc 0
vtrack track 0 dc 0
vtransfer transfer 0 dc 0

* every held node forced to its lock voltage; each source takes the current the core leaks into it
vforce_vc xcore.vc 0 dc {v_r}
vforce_vr xcore.vr 0 dc {v_r}
* hold1_c is forced against vc, so that it follows vc while it tracks
vforce_hold1_c xcore.xholdc_hold1 xcore.vc dc 0
vforce_hold1_r xcore.xholdr_hold1 0 dc {v_r}
vforce_hold2_c xcore.hold2_c 0 dc {v_r}
vforce_hold2_r xcore.hold2_r 0 dc {v_r}
vforce_vctl vctl 0 dc {vctl_lock}
vforce_zout xcore.zout 0 dc {vctl_lock}

* a copy of r_ref takes out the branch current of vr
xrcopy rcopy 0 0 rref
vrcopy rcopy 0 dc {v_r}

.control
set num_threads=1
* an operating point that newton misses falls back to a transient op, whose default 10 us ends
* before the low-range loads have charged, so it runs for 1 ms (at slow_cold in the low range every
* point falls back, and after 10 us the ota sat off its balance by nanoamperes)
optran 1 1 1 1u 1m 0
let v_high = vdd_cs
let v_share_b = range_cs*vdd_cs
let v_reset_b = (1 - range_cs)*vdd_cs
let v_plus = v_r_cs + 1m
let v_minus = v_r_cs - 1m

* vc ramps up from v_r during reset, drops as the slices share its charge, and ramps back to v_r
* during share; each phase is taken at the quarter and three-quarter points of its ramp
let rise_reset = 1.2u*period_cs/2/20p
let rise_share = 1.2u*period_cs/2/(20p + c_sw_cs)
let v_state = vector(4)
let v_state[0] = v_r_cs - 0.75*rise_share
let v_state[1] = v_r_cs - 0.25*rise_share
let v_state[2] = v_r_cs + 0.25*rise_reset
let v_state[3] = v_r_cs + 0.75*rise_reset

* states 0 and 1 are share (track closed, hold1_c follows vc), 2 and 3 reset (hold1_c holds v_r)
* each state is reached by a dc sweep of vc from v_r, because an operating point with vc below v_r
* fails to converge in the high range at fast_hot
foreach state 0 1 2 3
  let v_point = v_state[$state]
  let v_step = (v_point - v_r_cs)/4
  if $state < 2
    alter vshare_a dc = $&v_high
    alter vreset_a dc = 0
    alter vshare_b dc = $&v_share_b
    alter vreset_b dc = $&v_reset_b
    alter vtrack dc = $&v_high
    alter vtransfer dc = 0
    alter vforce_hold1_c dc = 0
  else
    let v_hold1 = v_r_cs - v_point
    alter vshare_a dc = 0
    alter vreset_a dc = $&v_high
    alter vshare_b dc = 0
    alter vreset_b dc = $&v_high
    alter vtrack dc = 0
    alter vtransfer dc = $&v_high
    alter vforce_hold1_c dc = $&v_hold1
  end
  dc vforce_vc $&v_r_cs $&v_point $&v_step
  let last = length(v(vctl)) - 1
  let into = i(vforce_vc)[last] - i(emirror_c)[last]
  set vc_$state = "$&into"
  let into = i(vforce_vr)[last] - i(vrcopy)[last] - i(vmirror_r)[last]
  set vr_$state = "$&into"
  let into = i(vforce_hold1_c)[last]
  set hold1_c_$state = "$&into"
  let into = i(vforce_hold1_r)[last]
  set hold1_r_$state = "$&into"
  let into = i(vforce_hold2_c)[last]
  set hold2_c_$state = "$&into"
  let into = i(vforce_hold2_r)[last]
  set hold2_r_$state = "$&into"
  let into = i(vforce_vctl)[last]
  set vctl_$state = "$&into"
  let into = i(vforce_zout)[last]
  set zout_$state = "$&into"
end

* ota transconductance in the reset state, from 1 mV either side of hold2_r
alter vforce_vc dc = $&v_r_cs
alter vforce_hold1_c dc = 0
alter vforce_hold2_c dc = $&v_plus
op
let into = i(vforce_vctl) + i(vforce_zout)
set out_plus = "$&into"
alter vforce_hold2_c dc = $&v_minus
op
let into = i(vforce_vctl) + i(vforce_zout)
set out_minus = "$&into"
let gm = ($out_plus - $out_minus)/2m

* currents from the core into each node, averaged over the cycle; while share is closed hold1
* belongs to vc and vr, and while transfer is closed hold2 belongs to hold1
let i_vc = ($vc_0 + $vc_1 + $vc_2 - $hold1_c_2 + $vc_3 - $hold1_c_3)/4
let i_vr = ($vr_0 + $hold1_r_0 + $vr_1 + $hold1_r_1 + $vr_2 + $vr_3)/4
let i_hold1_c = ($hold1_c_2 + $hold2_c_2 + $hold1_c_3 + $hold2_c_3)/2
let i_hold1_r = ($hold1_r_2 + $hold2_r_2 + $hold1_r_3 + $hold2_r_3)/2
let i_hold2_c = ($hold2_c_0 + $hold2_c_1)/2
let i_hold2_r = ($hold2_r_0 + $hold2_r_1)/2
let i_vctl = ($vctl_0 + $vctl_1 + $vctl_2 + $vctl_3)/4
let i_zout = ($zout_0 + $zout_1 + $zout_2 + $zout_3)/4

* frequency errors, positive when the clock runs fast
* hold1 holds through reset; hold2 keeps what it lost through share and droops in between
let hold1_factor = period_cs/2/1.1p
let hold2_factor = period_cs*(1/(2*1p) + 1/(8*0.1p))
let vc_pct = 100*i_vc/1.2u
let vr_pct = -100*i_vr/1.2u
let vc_vr_pct = vc_pct + vr_pct
let hold1_c_pct = 100*i_hold1_c*hold1_factor/v_r_cs
let hold1_r_pct = -100*i_hold1_r*hold1_factor/v_r_cs
let hold2_c_pct = 100*i_hold2_c*hold2_factor/v_r_cs
let hold2_r_pct = -100*i_hold2_r*hold2_factor/v_r_cs
let vctl_pct = 100*i_vctl/(gm*v_r_cs)
let zout_pct = 100*i_zout/(gm*v_r_cs)
let total_pct = vc_vr_pct + hold1_c_pct + hold1_r_pct + hold2_c_pct + hold2_r_pct + vctl_pct + zout_pct

let vc_pa = 1e12*i_vc
let vr_pa = 1e12*i_vr
let hold1_c_pa = 1e12*i_hold1_c
let hold1_r_pa = 1e12*i_hold1_r
let hold2_c_pa = 1e12*i_hold2_c
let hold2_r_pa = 1e12*i_hold2_r
let vctl_pa = 1e12*i_vctl
let zout_pa = 1e12*i_zout
let gm_us = 1e6*gm
echo "vc_pa = $&vc_pa"
echo "vr_pa = $&vr_pa"
echo "hold1_c_pa = $&hold1_c_pa"
echo "hold1_r_pa = $&hold1_r_pa"
echo "hold2_c_pa = $&hold2_c_pa"
echo "hold2_r_pa = $&hold2_r_pa"
echo "vctl_pa = $&vctl_pa"
echo "zout_pa = $&zout_pa"
echo "gm_us = $&gm_us"
echo "vc_pct = $&vc_pct"
echo "vr_pct = $&vr_pct"
echo "vc_vr_pct = $&vc_vr_pct"
echo "hold1_c_pct = $&hold1_c_pct"
echo "hold1_r_pct = $&hold1_r_pct"
echo "hold2_c_pct = $&hold2_c_pct"
echo "hold2_r_pct = $&hold2_r_pct"
echo "vctl_pct = $&vctl_pct"
echo "zout_pct = $&zout_pct"
echo "total_pct = $&total_pct"
.endc
.end
