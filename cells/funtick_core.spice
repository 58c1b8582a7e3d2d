* sampled frequency-locked core: mirror, r_ref, c_in+, eight slices, holds, ota and loop filter
.subckt funtick_core vdd vss enable low_range ibranch iota share_a reset_a share_b reset_b track transfer vctl

* enable inverter
xenp enable_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xenn enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* branch mirror, fed by the bias sink at ibranch
xmirror vdd ibranch vr vc mirror

* r_ref with c_r, 5 pF on vr
xrref vr vss vss rref
xcr vr vss cap_cmim w=57.68u l=57.68u

* c_in+, ten slice-sized units
xcin0 vc vss cap_cmim w=36.46u l=36.46u
xcin1 vc vss cap_cmim w=36.46u l=36.46u
xcin2 vc vss cap_cmim w=36.46u l=36.46u
xcin3 vc vss cap_cmim w=36.46u l=36.46u
xcin4 vc vss cap_cmim w=36.46u l=36.46u
xcin5 vc vss cap_cmim w=36.46u l=36.46u
xcin6 vc vss cap_cmim w=36.46u l=36.46u
xcin7 vc vss cap_cmim w=36.46u l=36.46u
xcin8 vc vss cap_cmim w=36.46u l=36.46u
xcin9 vc vss cap_cmim w=36.46u l=36.46u

* c_sw: slice 0 alone in the high range, all eight in the low range
xslice0 vc plate0 share_a reset_a vss slice
xslice1 vc plate1 share_b reset_b vss slice
xslice2 vc plate2 share_b reset_b vss slice
xslice3 vc plate3 share_b reset_b vss slice
xslice4 vc plate4 share_b reset_b vss slice
xslice5 vc plate5 share_b reset_b vss slice
xslice6 vc plate6 share_b reset_b vss slice
xslice7 vc plate7 share_b reset_b vss slice

* holds, the r side through an identical path
xholdc vc hold2_c track transfer vss sample_hold
xholdr vr hold2_r track transfer vss sample_hold

* ota into r_z and c_out; r_z*c_out = r_ref*c_in+, which puts the zero on the vc pole
* the start-up assist drives vctl too, so that its step across r_z leads its ramp on c_out by the
* vc pole and the acquisition does not ring; fed into c_out alone it rang for 60 us after lift
xota vdd vss hold2_c hold2_r vctl vctl iota enable ota

* r_z is two r_ref in parallel and c_out twenty units (40 pF), so the loop gain is half that of
* one r_ref on ten units, which damps the lock, and the zero stays in place
xrz vctl zout vss rref
xrz2 vctl zout vss rref
* eight of the twenty units sit on lift, which rises with enable (and with the supply when enable
* is tied high), so zout starts near 0.4 vdd, below the lock voltage at every corner, instead of
* slewing through the vco's floor region from 0 V
xliftp lift enable_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xliftn lift enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcout0 zout lift cap_cmim w=36.46u l=36.46u
xcout1 zout lift cap_cmim w=36.46u l=36.46u
xcout2 zout lift cap_cmim w=36.46u l=36.46u
xcout3 zout lift cap_cmim w=36.46u l=36.46u
xcout4 zout lift cap_cmim w=36.46u l=36.46u
xcout5 zout lift cap_cmim w=36.46u l=36.46u
xcout6 zout lift cap_cmim w=36.46u l=36.46u
xcout7 zout lift cap_cmim w=36.46u l=36.46u
xcout8 zout vss cap_cmim w=36.46u l=36.46u
xcout9 zout vss cap_cmim w=36.46u l=36.46u
xcout10 zout vss cap_cmim w=36.46u l=36.46u
xcout11 zout vss cap_cmim w=36.46u l=36.46u
xcout12 zout vss cap_cmim w=36.46u l=36.46u
xcout13 zout vss cap_cmim w=36.46u l=36.46u
xcout14 zout vss cap_cmim w=36.46u l=36.46u
xcout15 zout vss cap_cmim w=36.46u l=36.46u
xcout16 zout vss cap_cmim w=36.46u l=36.46u
xcout17 zout vss cap_cmim w=36.46u l=36.46u
xcout18 zout vss cap_cmim w=36.46u l=36.46u
xcout19 zout vss cap_cmim w=36.46u l=36.46u

* replica of the eight slices' off-state current on vr, so that it cancels in the ratio
xreplica vr vss vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.60p ad=1.60p ps=15.04u pd=15.04u

* enable low: vc and c_out discharged and lift low; vctl follows c_out through r_z
* minimum-length stacks whose middle node is held at vdd while enabled, so that the upper device
* sees a negative v_gs and its leakage is cut
xdisvc1 vc enable_b vcmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdisvc2 vcmid enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xholdvc vcmid enable_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdisz1 zout enable_b zmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdisz2 zmid enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xholdz zmid enable_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

.ends funtick_core
