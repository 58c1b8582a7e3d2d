Funtick phase generator timing and supply current
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.param period={low_range > 0.5 ? 4u : 0.5u}
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd}
vpins pins 0 dc {vdd}
renable pins enable 1k
vrange range 0 dc {low_range*vdd}
rrange range low_range 1k

* clock through 1 kohm with 1 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclock clock_source clk 1k

xdut vdd 0 enable low_range clk share_a reset_a share_b reset_b track transfer funtick_phases

* switch gates and wire on every line
xlsa0 0 share_a 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb1 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb2 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb3 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb4 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb5 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb6 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsb7 0 share_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlra0 0 reset_a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb1 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb2 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb3 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb4 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb5 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb6 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrb7 0 reset_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xltk1 0 track 0 0 sg13_lv_nmos w=1.09u l=0.13u ng=1 as=0.3706p ad=0.3706p ps=2.86u pd=2.86u
xltk2 0 track 0 0 sg13_lv_nmos w=1.09u l=0.13u ng=1 as=0.3706p ad=0.3706p ps=2.86u pd=2.86u
xltf1 0 transfer 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xltf2 0 transfer 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwsa share_a 0 20f
cwsb share_b 0 20f
cwra reset_a 0 20f
cwrb reset_b 0 20f
cwtk track 0 20f
cwtf transfer 0 20f

.csparam vdd_cs={vdd}
.csparam period_cs={period}
.csparam range_cs={low_range}

* four cycles, judged on the third and fourth
.control
set num_threads=1
save v(share_a) v(reset_a) v(share_b) v(reset_b) v(track) v(transfer) i(vsupply)
let half = vdd_cs / 2
let t0 = 2 * period_cs
let t1 = 4 * period_cs
tran 0.1n $&t1
meas tran sa_fall when v(share_a)=$&half fall=1 from=$&t0
meas tran ra_rise when v(reset_a)=$&half rise=1 from=$&t0
meas tran ra_fall when v(reset_a)=$&half fall=1 from=$&t0
meas tran sa_rise when v(share_a)=$&half rise=1 from=$&t0
meas tran tk_fall when v(track)=$&half fall=1 from=$&t0
meas tran tk_rise when v(track)=$&half rise=1 from=$&t0
meas tran tf_fall when v(transfer)=$&half fall=1 from=$&t0
meas tran tf_rise when v(transfer)=$&half rise=1 from=$&t0
meas tran iavg avg i(vsupply) from=$&t0 to=$&t1
let gaps = vector(4)
let gaps[0] = ra_rise - sa_fall
let gaps[1] = sa_rise - ra_fall
let gaps[2] = tf_rise - tk_fall
let gaps[3] = tk_rise - tf_fall
if range_cs > 0.5
  meas tran sb_fall when v(share_b)=$&half fall=1 from=$&t0
  meas tran rb_rise when v(reset_b)=$&half rise=1 from=$&t0
  meas tran rb_fall when v(reset_b)=$&half fall=1 from=$&t0
  meas tran sb_rise when v(share_b)=$&half rise=1 from=$&t0
  let gaps_b = vector(2)
  let gaps_b[0] = rb_rise - sb_fall
  let gaps_b[1] = sb_rise - rb_fall
  let gaps = gaps_b
else
  meas tran sb_max max v(share_b) from=$&t0 to=$&t1
  meas tran rb_min min v(reset_b) from=$&t0 to=$&t1
  echo "share_b_max_v = $&sb_max"
  echo "reset_b_min_v = $&rb_min"
end
let gap_min = 1e9 * vecmin(gaps)
let gap_max = 1e9 * vecmax(gaps)
let lead = 1e9 * (sa_fall - tk_fall)
let idd = -1e6 * iavg
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "track_lead_ns = $&lead"
echo "idd_ua = $&idd"
.endc
.end
