Starved ring stage delay over starving current
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd}
istarve vdd bias_n dc 100n

* starving bias as in the ring: nmos diode, pmos leg
xctl bias_n bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbn bias_p bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbp bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input through 1 kohm, then three stages; the middle one is measured
vpulse source 0 pulse(0 {vdd} 0 1n 1n 1u 2u)
rsource source in 1k
xps1 sp1 bias_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi1 a in sp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni1 a in sn1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns1 sn1 bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps2 sp2 bias_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi2 b a sp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2 b a sn2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns2 sn2 bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps3 sp3 bias_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi3 c b sp3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni3 c b sn3 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xns3 sn3 bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.csparam vdd_cs={vdd}

* each point runs one pulse period, scaled to the expected delay
.control
set num_threads=1
save v(a) v(b)
let half = vdd_cs / 2
let currents = vector(7)
let currents[0] = 10n
let currents[1] = 20n
let currents[2] = 50n
let currents[3] = 100n
let currents[4] = 200n
let currents[5] = 500n
let currents[6] = 1u
let k = 0
while k < 7
  let i_point = currents[k]
  let width = 200 * 7e-15 * vdd_cs / i_point
  let period = 2 * width
  let t_stop = 2 * period
  let t_step = width / 400
  alter istarve dc = $&i_point
  alter @vpulse[pulse] = [ 0 $&vdd_cs 0 1n 1n $&width $&period ]
  tran $&t_step $&t_stop
  meas tran t_a when v(a)=$&half fall=1
  meas tran t_b when v(b)=$&half rise=1
  meas tran t_a2 when v(a)=$&half rise=1
  meas tran t_b2 when v(b)=$&half fall=1
  let delay = 0.5e9 * (t_b - t_a + t_b2 - t_a2)
  let current = 1e9 * i_point
  echo "current_na_$&k = $&current"
  echo "delay_ns_$&k = $&delay"
  destroy all
  let k = k + 1
end
.endc
.end
