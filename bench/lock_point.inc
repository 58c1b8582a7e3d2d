* loop state near lock at the three corners, told apart by their supplies (slow_cold 1.08 V,
* fast_hot 1.32 V): the means of vr, the holds and vctl over the last cycles of 60 us
* (high range) and 250 us (low range) lock runs at each corner, on the extracted core; the
* vco's local gain is near 1.8 %/mV at tt, so vctl is kept to 0.1 mV
* the runs start in a share phase, with vc below the held value; the share of v_r is the one
* that nulled the first cycles' frequency error at each corner, between starts at the held
* value and at the bottom of the vc ripple
.param corner={vdd < 1.14 ? 1 : (vdd > 1.26 ? 2 : 0)}
.param v_r={corner == 1 ? 0.2270 : (corner == 2 ? 0.3614 : 0.3001)}
.param v_hc={low_range > 0.5 ? (corner == 1 ? 0.2272 : (corner == 2 ? 0.3614 : 0.3002))
+ : (corner == 1 ? 0.2274 : (corner == 2 ? 0.3614 : 0.3003))}
.param v_hr={corner == 1 ? 0.2268 : (corner == 2 ? 0.3612 : 0.2999)}
.param v_c={v_hc - v_r*(low_range > 0.5 ? (corner == 1 ? 0.073 : (corner == 2 ? 0.039 : 0.027))
+ : (corner == 1 ? 0.0193 : (corner == 2 ? 0.0159 : 0.0145)))}
.param vctl_lock={low_range > 0.5 ? (corner == 1 ? 0.5145 : (corner == 2 ? 0.5761 : 0.5216))
+ : (corner == 1 ? 0.5159 : (corner == 2 ? 0.5996 : 0.5225))}
* locked frequencies at each corner (lock bench, clean-clone run of 2026-12-24 at 07:00), the
* target of the step bench's free-running vco copy
.param f_high={corner == 1 ? 1617.32k : (corner == 2 ? 2462.45k : 1981.06k)}
.param f_low={corner == 1 ? 202.334k : (corner == 2 ? 307.914k : 247.732k)}
