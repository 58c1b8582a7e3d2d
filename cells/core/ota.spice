* symmetrical ota with a dead-zone start-up assist
.subckt ota vdd vss inp inn out iota enable

* bias: iota sinks four 25 nA fingers out of this diode (100 nA, 12.5 nA in the low range)
* units in weak inversion, so an idle assist node sits within a few ut of vdd
xbias iota iota vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
* enable low: every pmos source off
xoff iota enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* tail, four fingers
xtail tail iota vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u

* input pair, wells at vdd; 160 um2 a device for offset, weak inversion
xin1 left inp tail vdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xin2 right inn tail vdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* loads and their copies: the long nmos threshold is near zero, so a small w/l keeps
* v_gs above 0.2 V at the low-range bias, and 22 um2 a device keeps the offset down
xload1 left left vss vss sg13_lv_nmos w=1.2u l=72u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xload2 right right vss vss sg13_lv_nmos w=1.2u l=72u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u

* right side turned round through a pmos diode; its cascode keeps the drain at the loads' voltage
xturn1 turn_low right vss vss sg13_lv_nmos w=1.2u l=72u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xcast turn cascode_n turn_low vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xturn2 turn turn vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output mirrors, ratio 1, cascoded
xdown1 down left vss vss sg13_lv_nmos w=1.2u l=72u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xup1 up turn vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcasn out cascode_n down vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcasp out cascode_p up vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode gates, one unit each; the narrow diodes sit a saturation voltage above the cascodes' own gates
xcbias1 cascode_n iota vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcdiode_n cascode_n cascode_n vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xcbias2 cascode_p cascode_n vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xcdiode_p cascode_p cascode_p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* assist up: the right side's current beyond three units (inn 40 mV below inp) is mirrored eightfold
xsense_up raise right vss vss sg13_lv_nmos w=1.2u l=72u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xlimit_up raise iota vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u
xexcess_up raise raise vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost_up out raise vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* assist down: the left side's current beyond three units (inp 40 mV below inn), through a pmos
* diode and an nmos diode; the short nmos pair has the kit's highest threshold, so it idles near the pmos copy's leakage
xsense_down drop left vss vss sg13_lv_nmos w=1.2u l=72u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xlimit_down drop iota vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u
xexcess_down drop drop vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy_down lower drop vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xturn_down lower lower vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xboost_down out lower vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends ota
