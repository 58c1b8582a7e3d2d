* oscillator under test and its output load
xdut vdd 0 enable low_range clk funtick
xload clk_buffered clk vdd_load 0 sg13g2_inv_1
vload vdd_load 0 dc {vdd}
cwire clk 0 20f

* range pin through its driver resistance
vrange range_source 0 dc {vdd*low_range}
rrange range_source low_range 1k
