ota operating point with the output held at 0.6 V
.param low_range=0
.param iota_bias={100n/(1+7*low_range)}
* the output branches carry tens of pA, so abstol and gmin sit three decades below them
* rshunt of 1e15 ohm lets the operating point converge on the idle assist nodes and adds under 1 fA at out
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-16 itl1=2000 srcsteps=100 rshunt=1e15

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src enable 10k

* inputs at v_r, 0.24 V at -40 C and 0.3 V above
bcm cm_src 0 v = temper < -20 ? 0.24 : 0.3
vdiff dp 0 0
bp inp_src 0 v = v(cm_src) + v(dp)/2
bn inn_src 0 v = v(cm_src) - v(dp)/2
rinp inp_src inp 1k
rinn inn_src inn 1k

* bias sink as a resistor to -100 V, within 0.2 % of iota_bias over the pin's range
* an ideal current source here lets newton pull iota far below ground, where the models return nan
vneg neg 0 -100
riota iota neg {100.85/iota_bias}

vout out_src 0 0.6
rout out_src out 1k
vsense out out_m 0

xdut vdd 0 inp inn out_m iota enable ota

* starting guesses for the bias nodes
.nodeset v(iota)={vdd-0.3} v(xdut.ga)=0.35 v(xdut.n1)=0.35 v(xdut.n2)=0.35 v(xdut.tail)=0.65

.control
set num_threads=1

* small sweeps, so every point starts from its neighbour
dc vdiff -5m 5m 2.5m
let iout = -vsense#branch
let vsd = 1000 * (v(xdut.tail)[2] - (v(xdut.n1)[2] + v(xdut.n2)[2]) / 2)
let idd = -1e6 * vdd#branch[2]
let gm = 1e9 * (iout[3] - iout[1]) / 5e-3
echo "vsd_input_mv = $&vsd"
echo "gm_ns = $&gm"
echo "idd_ua = $&idd"
dc vout 0.55 0.65 0.025
let iout = -vsense#branch
let rout = 50e-3 / (iout[1] - iout[3])
let gain = 20 * log10(abs(dc1.gm * 1e-9 * rout))
echo "gain_db = $&gain"
.endc
.end
