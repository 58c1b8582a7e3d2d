.include "$ROOT/cells/core/ota.spice"
* ota with its inputs around v_r, iota from a -100 V source through a resistor, out held mid-window
.param iota_bias={100n/(1+7*low_range)}
vsupply vdd 0 dc {vdd}
venable enable 0 dc {vdd}
vcommon common 0 dc {v_r}
vdifference inp common dc 0
rinn common inn 1
vout out 0 dc 0.6
vnegative negative 0 dc -100
riota iota negative {100/iota_bias}
* the assist output joins out, as c_out joins vctl at dc through r_z
xota vdd 0 inp inn out out iota enable ota
