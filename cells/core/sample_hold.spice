* two-stage hold: hold1 tracks during share, hold2 takes its charge during reset
.subckt sample_hold in hold2 track transfer vss
* half the share switch width gives twice its resistance, so r_track*c_hold1 = r_share*c_slice
xtrack in track hold1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* 1.00 pF, half a slice
xhold1 hold1 vss cap_cmim w=25.77u l=25.77u

* minimum size, since it only moves charge between the holds
xtransfer hold1 transfer hold2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.10 pF, so hold1 is at least twice hold2 plus the ota input
xhold2 hold2 vss cap_cmim w=8.11u l=8.11u
.ends sample_hold
