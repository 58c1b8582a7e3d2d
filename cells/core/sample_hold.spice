* two-stage hold: hold1 tracks during share, hold2 takes its charge during reset
.subckt sample_hold in hold2 track transfer vss
* w=1.09u gives twice the share switch resistance, so r_track*c_hold1 = r_share*c_slice
xtrack in track hold1 vss sg13_lv_nmos w=1.09u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.86u pd=2.86u
* 1.00 pF, half a slice
xhold1 hold1 vss cap_cmim w=25.77u l=25.77u

xtransfer hold1 transfer hold2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.10 pF, so hold1 is at least twice hold2 plus the ota input
xhold2 hold2 vss cap_cmim w=8.11u l=8.11u
.ends sample_hold
