Null frequency of the core alone, phases from the bench through transistor drivers
.include "$ROOT/cells/funtick_core.spice"
.param gap=10n lead=3n
.option method=gear reltol=1e-5
.csparam vdd_cs={vdd} gap_cs={gap} lead_cs={lead}

vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}
vrange low_range 0 dc 0
ibranch ibranch 0 dc 1.2u
iota iota 0 dc 100n
xdut vdd 0 enable low_range ibranch iota share_a reset_a share_b reset_b track transfer vctl funtick_core

* the loop is open: vctl held near the middle of its window
rload vctl vctl_hold 1meg
vctl_hold vctl_hold 0 dc 0.6

* two inverters a phase, the output pair sized as the phase generator's
.subckt bench_driver in out vdd vss
xpa mid in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xna mid in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpb out mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bench_driver

vshare_a share_a_in 0 pulse(0 {vdd} 0 1n 1n 1 2)
vreset_a reset_a_in 0 pulse(0 {vdd} 0 1n 1n 1 2)
vshare_b share_b_in 0 pulse(0 {vdd} 0 1n 1n 1 2)
vreset_b reset_b_in 0 pulse(0 {vdd} 0 1n 1n 1 2)
vtrack track_in 0 pulse(0 {vdd} 0 1n 1n 1 2)
vtransfer transfer_in 0 pulse(0 {vdd} 0 1n 1n 1 2)
xdrive1 share_a_in share_a vdd 0 bench_driver
xdrive2 reset_a_in reset_a vdd 0 bench_driver
xdrive3 share_b_in share_b vdd 0 bench_driver
xdrive4 reset_b_in reset_b vdd 0 bench_driver
xdrive5 track_in track vdd 0 bench_driver
xdrive6 transfer_in transfer vdd 0 bench_driver

.ic v(xdut.vc)=0.3 v(xdut.hold2_c)=0.3 v(xdut.hold2_r)=0.3 v(xdut.vr)=0.3 v(vctl)=0.6

.control
set num_threads=1
save v(xdut.hold2_c) v(xdut.hold2_r)

* each range: one run at the nominal frequency, one at the frequency that it predicts,
* then the null between them, taking 1/hold2_c as linear in frequency
foreach range 0 1
  setplot const
  let nominal = 2e6/(1+7*$range)
  set frequency = "$&nominal"
  alter iota dc = 100n/(1+7*$range)
  foreach pass 1 2
    setplot const
    let cycles = 90 - 70*$range
    let period = 1/$frequency
    let high = period/2
    let share_width = high - gap_cs - 1n
    let track_width = share_width - lead_cs
    let reset_start = high + gap_cs
    let reset_width = period - high - 2*gap_cs - 1n
    let transfer_width = reset_width - gap_cs
    let stop = cycles*period
    let window = stop - 8*period
    let step = period/250
    alter @vshare_a[pulse] = [ 0 $&vdd_cs $&gap_cs 1n 1n $&share_width $&period ]
    alter @vtrack[pulse] = [ 0 $&vdd_cs $&gap_cs 1n 1n $&track_width $&period ]
    alter @vreset_a[pulse] = [ 0 $&vdd_cs $&reset_start 1n 1n $&reset_width $&period ]
    alter @vtransfer[pulse] = [ 0 $&vdd_cs $&reset_start 1n 1n $&transfer_width $&period ]
    if $range = 1
      alter @vshare_b[pulse] = [ 0 $&vdd_cs $&gap_cs 1n 1n $&share_width $&period ]
      alter @vreset_b[pulse] = [ 0 $&vdd_cs $&reset_start 1n 1n $&reset_width $&period ]
    else
      alter @vshare_b[pulse] = [ 0 0 0 1n 1n 1 2 ]
      alter @vreset_b[pulse] = [ $&vdd_cs $&vdd_cs 0 1n 1n 1 2 ]
    end
    tran $&step $&stop 0 $&step
    meas tran held_c avg v(xdut.hold2_c) from=$&window to=$&stop
    meas tran held_r avg v(xdut.hold2_r) from=$&window to=$&stop
    set held_c_$pass = "$&held_c"
    set held_r_$pass = "$&held_r"
    set frequency_$pass = "$frequency"
    let next = $frequency*held_c/held_r
    set frequency = "$&next"
  end
  setplot const
  let slope = (1/$held_c_2 - 1/$held_c_1)/($frequency_2 - $frequency_1)
  let target = 2/($held_r_1 + $held_r_2)
  let null = $frequency_2 + (target - 1/$held_c_2)/slope
  let offset_mv = 1000*($held_c_2 - $held_r_2)
  set null_$range = "$&null"
  set offset_$range = "$&offset_mv"
end
setplot const
let f_high = $null_0/1000
let f_low = $null_1/1000
let ratio = $null_0/$null_1
echo "offset_high_mv = $offset_0"
echo "offset_low_mv = $offset_1"
echo "f_null_high_khz = $&f_high"
echo "f_null_low_khz = $&f_low"
echo "null_ratio = $&ratio"
.endc
.end
