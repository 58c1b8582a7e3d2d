* loop state near lock at the three corners, told apart by their supplies (slow_cold 1.08 V,
* fast_hot 1.32 V): v_lock is hold2_r at the end of each corner's lock run, and vctl_lock the
* log interpolation of each corner's vco_tune curve at its locked frequency
.param v_lock={vdd < 1.14 ? 0.227 : (vdd > 1.26 ? 0.361 : 0.300)}
.param vctl_lock={low_range > 0.5 ? (vdd < 1.14 ? 0.520 : (vdd > 1.26 ? 0.572 : 0.528))
+ : (vdd < 1.14 ? 0.521 : (vdd > 1.26 ? 0.602 : 0.529))}
