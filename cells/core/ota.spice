* symmetrical ota with a dead-zone start-up assist on a pin of its own
.subckt ota vdd vss inp inn out assist iota enable

* bias: iota sinks four 25 nA fingers out of this diode (100 nA, 12.5 nA in the low range)
* units in weak inversion, so an idle assist node sits within a few ut of vdd
xbias iota iota vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u
* enable low: every pmos source off
xoff iota enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* tail, eight fingers (200 nA, 25 nA in the low range): twice the diode, so that each load diode
* carries twice what its half-width copies pass on; the diode's gm doubles while the copies' gate
* area halves, which puts the mirror pole near three times higher and keeps the ota's gm
xtail tail iota vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.44u pd=133.44u

* input pair, wells at vdd; 160 um2 a device for offset, weak inversion
xin1 left inp tail vdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
xin2 right inn tail vdd sg13_lv_pmos w=40u l=4u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* loads, each 1.2/72 um as eight 1.2/9 um units: the long nmos threshold is near zero, so a small
* w/l keeps v_gs above 0.2 V at the low-range bias, and 86 um2 keeps the offset down
xload1_0 left left load1_1 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_1 load1_1 left load1_2 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_2 load1_2 left load1_3 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_3 load1_3 left load1_4 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_4 load1_4 left load1_5 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_5 load1_5 left load1_6 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_6 load1_6 left load1_7 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload1_7 load1_7 left vss vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_0 right right load2_1 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_1 load2_1 right load2_2 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_2 load2_2 right load2_3 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_3 load2_3 right load2_4 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_4 load2_4 right load2_5 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_5 load2_5 right load2_6 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_6 load2_6 right load2_7 vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xload2_7 load2_7 right vss vss sg13_lv_nmos w=1.2u l=9u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* right side turned round through a pmos diode; its cascode keeps the drain at the loads' voltage;
* the copy is half the load's width (0.6/72 um as eight units), so it passes half the side's current
xturn1_0 turn_low right turn1_1 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_1 turn1_1 right turn1_2 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_2 turn1_2 right turn1_3 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_3 turn1_3 right turn1_4 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_4 turn1_4 right turn1_5 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_5 turn1_5 right turn1_6 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_6 turn1_6 right turn1_7 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xturn1_7 turn1_7 right vss vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcast turn cascode_n turn_low vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xturn2 turn turn vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output mirrors, cascoded; the nmos copy of the left side at half width, ratio 1/2 as the turn-round
xdown1_0 down left down1_1 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_1 down1_1 left down1_2 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_2 down1_2 left down1_3 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_3 down1_3 left down1_4 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_4 down1_4 left down1_5 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_5 down1_5 left down1_6 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_6 down1_6 left down1_7 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdown1_7 down1_7 left vss vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xup1 up turn vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcasn out cascode_n down vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcasp out cascode_p up vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode gates, one unit each; the narrow diodes sit a saturation voltage above the cascodes' own gates
xcbias1 cascode_n iota vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcdiode_n_0 cascode_n cascode_n cdiode_n_1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcdiode_n_1 cdiode_n_1 cascode_n vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbias2_0 cascode_p cascode_n cbias2_1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcbias2_1 cbias2_1 cascode_n vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcdiode_p cascode_p cascode_p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* assist up: half the right side's current beyond three 25 nA units (the side at three quarters of
* the tail, inn 40 mV below inp) is mirrored twelvefold; the sense stacks are built of the output
* copies' units, because a shorter stack of the same w/l carries more at fast_hot
xsense_up_0 raise right sense_up_1 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_1 sense_up_1 right sense_up_2 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_2 sense_up_2 right sense_up_3 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_3 sense_up_3 right sense_up_4 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_4 sense_up_4 right sense_up_5 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_5 sense_up_5 right sense_up_6 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_6 sense_up_6 right sense_up_7 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_up_7 sense_up_7 right vss vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlimit_up raise iota vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u
* the boost devices are pairs in series, which cuts their idle leakage to a few tenths of a nA at fast_hot
xexcess_up raise raise vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xboost_up1 assist raise boost_up vdd sg13_lv_pmos w=3.6u l=4u ng=1 as=1.22p ad=1.22p ps=7.88u pd=7.88u
xboost_up2 boost_up raise vdd vdd sg13_lv_pmos w=3.6u l=4u ng=1 as=1.22p ad=1.22p ps=7.88u pd=7.88u

* assist down: half the left side's current beyond three units (inp 40 mV below inn), through a pmos
* copy of half the width of boost_up into an nmos mirror; its drain sits near vss, where it leaks
* about twice as much as boost_up at vctl, so the two idle leakages nearly cancel
xsense_down_0 drop left sense_down_1 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_1 sense_down_1 left sense_down_2 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_2 sense_down_2 left sense_down_3 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_3 sense_down_3 left sense_down_4 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_4 sense_down_4 left sense_down_5 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_5 sense_down_5 left sense_down_6 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_6 sense_down_6 left sense_down_7 vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsense_down_7 sense_down_7 left vss vss sg13_lv_nmos w=0.6u l=9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlimit_down drop iota vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u
xexcess_down drop drop vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcopy_down1 lower drop copy_down vdd sg13_lv_pmos w=1.8u l=4u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
xcopy_down2 copy_down drop vdd vdd sg13_lv_pmos w=1.8u l=4u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
* minimum length, because a longer nmos leaks more at 85 C (0.3/1 um leaked 4.6 nA at fast_hot)
xturn_down1 lower lower turn_down vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xturn_down2 turn_down lower vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xboost_down1 assist lower boost_down vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xboost_down2 boost_down lower vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ota
