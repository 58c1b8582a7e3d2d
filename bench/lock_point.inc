* locked control voltage at the three corners, told apart by their supplies (slow_cold 1.08 V,
* fast_hot 1.32 V); log interpolation of each corner's vco_tune curve at its locked frequency
.param vctl_lock={low_range > 0.5 ? (vdd < 1.14 ? 0.520 : (vdd > 1.26 ? 0.572 : 0.528))
+ : (vdd < 1.14 ? 0.521 : (vdd > 1.26 ? 0.602 : 0.529))}
