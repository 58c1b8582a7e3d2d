* loop state near lock at the three corners, told apart by their supplies (slow_cold 1.08 V,
* fast_hot 1.32 V): v_lock is hold2_r at the end of each corner's lock run, and vctl_lock is
* moved from an earlier start by the first cycles' frequency error over the local tuning gain
.param v_lock={vdd < 1.14 ? 0.227 : (vdd > 1.26 ? 0.361 : 0.300)}
.param vctl_lock={low_range > 0.5 ? (vdd < 1.14 ? 0.516 : (vdd > 1.26 ? 0.581 : 0.525))
+ : (vdd < 1.14 ? 0.518 : (vdd > 1.26 ? 0.601 : 0.526))}
