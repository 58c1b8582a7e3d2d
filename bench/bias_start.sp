funtick_bias start-up after a supply ramp, on enable rising, and from a forced start

.param t_supply=1m t_enable_low=1p t_enable_high=1m kick=0
.include "$ROOT/cells/core/mirror.spice"

* supply and enable
vsupply supply_in 0 pwl(0 0 {t_supply} {vdd})
rsupply supply_in vdd 10
venable enable_in 0 pwl(0 0 {t_enable_low} 0 {t_enable_high} {vdd})
renable enable_in enable 1k

xbias vdd 0 enable 0 ibranch_pin iota funtick_bias
vbranch_amm ibranch ibranch_pin 0

* kick into the multiplier's pmos gate for the reference run
ikick xbias.pbias 0 pwl(0 {kick} 2u {kick} 2.01u 0)

* loads
xmirror vdd ibranch vr vc mirror
vvr vr 0 0.3
vvc vc 0 0.3
xpota iota iota vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
save vbranch_amm#branch

* supply ramp with enable riding on the supply
tran 0.2u 1.25m
wrdata bias_ramp.txt i(vbranch_amm)

* enable rising after 20 us low with the supply up
alterparam t_supply=100n
alterparam t_enable_low=20u
alterparam t_enable_high=20.001u
reset
tran 0.1u 250u
wrdata bias_enable.txt i(vbranch_amm)

* forced start, 1 uA drawn from the pmos gate for 2 us
alterparam t_enable_low=1p
alterparam t_enable_high=100n
alterparam kick=1u
reset
tran 0.1u 150u
wrdata bias_reference.txt i(vbranch_amm)

echo "ramp_end_us = 1000"
echo "enable_edge_us = 20"
.endc
.end
