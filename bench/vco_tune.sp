Funtick VCO tuning curve, floor, gain and supply current
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.param f_target={low_range > 0.5 ? 250k : 2meg}
.param enable_start=0
.param enable_level={vdd}
.option method=gear reltol=1e-4

* the vco alone on vsupply, its load on vload
vsupply vdd 0 dc {vdd}
vload vdd_load 0 dc {vdd}

* enable rises after 20 ns, so every run starts from the disabled state and needs no initial condition
vpins pins 0 pwl(0 {enable_start} 20n {enable_start} 21n {enable_level})
renable pins enable 1k
vrange range 0 dc {low_range*vdd}
rrange range low_range 1k
vcontrol control 0 dc 0
rcontrol control vctl 100k

xvco vdd 0 enable low_range vctl clk funtick_vco

* load: the phase generator's clock input, one standard-cell input and wire
xclkp vdd_load clk vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkn 0 clk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv clk_load clk vdd_load 0 sg13g2_inv_1
cwire clk 0 20f

.csparam vdd_cs={vdd}
.csparam f_target_cs={f_target}

.control
set num_threads=1
save v(clk) i(vsupply)
let half = vdd_cs / 2
let top = vdd_cs - 0.35
let points = vector(8)
let points[0] = 0
let points[1] = 0.4
let points[2] = 0.5
let points[3] = 0.6
let points[4] = 0.7
let points[5] = 0.8
let points[6] = 0.9
let points[7] = 1.0
let count = 0
let volts = vector(8)
let freqs = vector(8)

* tuning points
* each point is started by enable and measured over cycles 6 to 12, after the bias has settled
let f_guess = 0.1 * f_target_cs
let index = 0
while index < 8
  let v_point = points[index]
  if index > 0
    if v_point > top - 0.001
      let v_point = top
    end
  end
  alter vcontrol dc = $&v_point
  let t_stop = 1u + 16 / f_guess
  let t_step = 0.01 / f_guess
  tran $&t_step $&t_stop
  meas tran edge_first when v(clk)=$&half rise=6
  meas tran edge_last when v(clk)=$&half rise=12
  let f_point = 6 / (edge_last - edge_first)
  let volts[count] = v_point
  let freqs[count] = f_point
  let f_khz = f_point / 1e3
  echo "f_khz_$&count = $&f_khz"
  echo "vctl_v_$&count = $&v_point"
  let f_guess = f_point
  let count = count + 1
  destroy all
  if v_point > top - 0.001
    let index = 8
  end
  let index = index + 1
end

* gain and coverage over the window
let f_floor = freqs[0] / 1e3
let f_min = freqs[1] / 1e3
let f_max = freqs[count - 1] / 1e3
let kv_max = 0
let k = 1
while k < count - 1
  let kv = ln(freqs[k + 1] / freqs[k]) / (volts[k + 1] - volts[k])
  if kv > kv_max
    let kv_max = kv
  end
  let k = k + 1
end
let kv_avg = ln(freqs[count - 1] / freqs[1]) / (volts[count - 1] - volts[1])
let floor_ratio = freqs[0] / f_target_cs
let cover_low = freqs[1] / f_target_cs
let cover_high = freqs[count - 1] / f_target_cs
echo "f_floor_khz = $&f_floor"
echo "f_min_khz = $&f_min"
echo "f_max_khz = $&f_max"
echo "floor_ratio = $&floor_ratio"
echo "cover_low_ratio = $&cover_low"
echo "cover_high_ratio = $&cover_high"
echo "kv_max_per_v = $&kv_max"
echo "kv_avg_per_v = $&kv_avg"

* supply current and duty at the target frequency, vctl interpolated in log f
let k = 1
let v_nominal = volts[1]
while k < count - 1
  if freqs[k + 1] >= f_target_cs
    if freqs[k] < f_target_cs
      let v_nominal = volts[k] + (volts[k + 1] - volts[k]) * ln(f_target_cs / freqs[k]) / ln(freqs[k + 1] / freqs[k])
    end
  end
  let k = k + 1
end
alter vcontrol dc = $&v_nominal
let t_stop = 1u + 16 / f_target_cs
let t_step = 0.01 / f_target_cs
tran $&t_step $&t_stop
meas tran edge_first when v(clk)=$&half rise=6
meas tran edge_fall when v(clk)=$&half fall=6
meas tran edge_next when v(clk)=$&half rise=7
meas tran edge_last when v(clk)=$&half rise=12
meas tran i_average avg i(vsupply) from=edge_first to=edge_last
let f_nominal = 6 / (edge_last - edge_first) / 1e3
let duty = 100 * (edge_fall - edge_first) / (edge_next - edge_first)
let idd = -1e6 * i_average
echo "vctl_nominal_v = $&v_nominal"
echo "f_nominal_khz = $&f_nominal"
echo "duty_pct = $&duty"
echo "idd_ua = $&idd"
destroy all

* gate current into vctl at the top of the window, enabled from the start
alterparam enable_start = $&vdd_cs
reset
alter vcontrol dc = $&top
op
let leak_fa = abs(i(vcontrol)) * 1e15
echo "vctl_leak_fa = $&leak_fa"
destroy all

* disabled
alterparam enable_start = 0
alterparam enable_level = 0
reset
tran 1n 2u
meas tran i_off avg i(vsupply) from=1u to=2u
meas tran clk_off max v(clk) from=1u to=2u
let idd_off = -1e9 * i_off
echo "idd_off_na = $&idd_off"
echo "clk_off_v = $&clk_off"
.endc
.end
