* funtick top level
.subckt funtick vdd vss enable low_range clk
xbias vdd vss enable low_range ibranch iota funtick_bias
xcore vdd vss enable low_range ibranch iota share_a reset_a share_b reset_b track transfer vctl funtick_core
xvco vdd vss enable low_range vctl clk funtick_vco
xphases vdd vss enable low_range clk share_a reset_a share_b reset_b track transfer funtick_phases

* wire estimates on the phase lines
cwsa share_a vss 20f
cwra reset_a vss 20f
cwsb share_b vss 20f
cwrb reset_b vss 20f
cwtr track vss 20f
cwtf transfer vss 20f
.ends funtick
