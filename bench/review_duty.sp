Held difference against share duty, core driven by bench phases
.include "$ROOT/cells/core/rref.spice"
.param period={0.5u*(1+7*low_range)} gap=10n lead=3n
.option method=gear reltol=1e-4
.csparam period_cs={period} gap_cs={gap} lead_cs={lead} vdd_cs={vdd} range_cs={low_range}

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}
vrange low_range 0 dc {vdd*low_range}
ibranch ibranch 0 dc 1.2u
iota iota 0 dc {100n/(1+7*low_range)}
xcore vdd 0 enable low_range ibranch iota share_a reset_a share_b reset_b track transfer vctl funtick_core

* phases through 1 kohm, set for each duty in the control block
vshare share_source 0 pulse(0 {vdd} 0 1n 1n 1 2)
vreset reset_source 0 pulse(0 {vdd} 0 1n 1n 1 2)
vtrack track_source 0 pulse(0 {vdd} 0 1n 1n 1 2)
vtransfer transfer_source 0 pulse(0 {vdd} 0 1n 1n 1 2)
rshare_a share_source share_a 1k
rreset_a reset_source reset_a 1k
rtrack track_source track 1k
rtransfer transfer_source transfer 1k
eshare_b share_b 0 share_source 0 {low_range}
vreset_b_hold reset_b_hold 0 dc {vdd*(1-low_range)}
ereset_b reset_b reset_b_hold reset_source 0 {low_range}
* copies of r_ref and of one slice capacitor give the corner's locked period
xrcopy rcopy 0 0 rref
ircopy 0 rcopy dc 1.2u
xccopy ccopy 0 cap_cmim w=36.46u l=36.46u
iccopy 0 ccopy pwl(0 0 1n 1u 101n 1u 102n 0)

.ic v(xcore.vc)=0.3 v(xcore.hold2_c)=0.3 v(xcore.hold2_r)=0.3

.control
set num_threads=1
* the bench phases run at the locked period of the corner, so that vc swings about v_r as it does
* at lock; at the nominal period vc sat 23 % above v_r at fast_hot
tran 1n 200n
meas tran v_r find v(rcopy) at=150n
meas tran v_unit find v(ccopy) at=150n
let c_unit = 1u*100n/v_unit + 10f
let period_lock = (1 + 7*range_cs)*c_unit*v_r/1.2u
set period_lock = "$&period_lock"
let period_ns = 1e9*period_lock
echo "period_ns = $&period_ns"
destroy all

save v(xcore.hold2_c) v(xcore.hold2_r) v(xcore.vr)
* vc settles with a time constant of about 10 cycles in the high range and 2 in the low range
let settle = (60 - 35*range_cs)*$period_lock
let step = $period_lock/250
let window = settle - 5*$period_lock
foreach duty 40 60
  let high = $duty/100*$period_lock
  let share_width = high - gap_cs - 1n
  let track_width = share_width - lead_cs
  let reset_start = high + gap_cs
  let reset_width = $period_lock - high - 2*gap_cs - 1n
  let transfer_width = reset_width - gap_cs
  alter @vshare[pulse] = [ 0 $&vdd_cs $&gap_cs 1n 1n $&share_width $period_lock ]
  alter @vtrack[pulse] = [ 0 $&vdd_cs $&gap_cs 1n 1n $&track_width $period_lock ]
  alter @vreset[pulse] = [ 0 $&vdd_cs $&reset_start 1n 1n $&reset_width $period_lock ]
  alter @vtransfer[pulse] = [ 0 $&vdd_cs $&reset_start 1n 1n $&transfer_width $period_lock ]
  tran $&step $&settle
  let held = v(xcore.hold2_c) - v(xcore.hold2_r)
  meas tran difference avg held from=$&window to=$&settle
  meas tran reference avg v(xcore.vr) from=$&window to=$&settle
  set difference_$duty = "$&difference"
  set reference_$duty = "$&reference"
end
let shift = 100*($difference_60 - $difference_40)/$reference_40
let difference_mv = 1000*$difference_40
echo "difference_mv = $&difference_mv"
echo "shift_pct = $&shift"
.endc
.end
