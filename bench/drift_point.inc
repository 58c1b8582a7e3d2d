* near-lock state of one drift run, replaced in the deck before each loop run
.param v_lock=0.3 vctl_lock=0.55
.param v_c={v_lock} v_r={v_lock} v_hc={v_lock} v_hr={v_lock}

* locked frequency over 1/(slices R_REF C_slice) at tt, 27 C and 1.2 V on the extracted core
.csparam drift_factor_high=1.0102 drift_factor_low=1.0090
.csparam vdd_cs={vdd}

* free-running vco copy with its own phase generator and pin load, on its own supply
vcopy_supply vdd_copy 0 dc {vdd}
vcopy_range low_copy 0 dc {vdd*low_range}
vcopy_control vctl_copy 0 dc 0.55
xcopy vdd_copy 0 vdd_copy low_copy vctl_copy clk_copy funtick_vco
xcopy_phases vdd_copy 0 vdd_copy low_copy clk_copy sa_copy ra_copy sb_copy rb_copy tr_copy tf_copy funtick_phases
xcopy_load clk_copy_buffered clk_copy vdd_copy 0 sg13g2_inv_1
ccopy_wire clk_copy 0 20f
ikick_copy 0 xcopy.ring0 pulse(0 2u 1n 1n 1n 5n 1)

* r_ref at the branch current and one slice capacitor, read at the run's temperature
xrref_copy copy_top 0 0 rref
iref_copy 0 copy_top dc 1.2u
xcap_copy cap_top 0 cap_cmim w=36.46u l=36.46u
vcap_copy cap_top 0 dc 0 ac 1
