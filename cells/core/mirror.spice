* branch mirror: diode and two branches, four equal fingers a device
.subckt mirror vdd pgate vr vc
* gm/ID 8 at 1.2 uA and 275 um2 a device (tools/size_core.py), ratio sigma near 0.15 %
* each device is four 2.85 um fingers, 24 um long as three 8 um units in series
xd1 pgate pgate d12 vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
xd2 d12 pgate d23 vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
xd3 d23 pgate vdd vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u

* branch r
xr1 vr pgate r12 vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
xr2 r12 pgate r23 vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
xr3 r23 pgate vdd vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u

* branch c
xc1 vc pgate c12 vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
xc2 c12 pgate c23 vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
xc3 c23 pgate vdd vdd sg13_lv_pmos w=11.4u l=8u ng=4 as=3.88p ad=3.88p ps=25.52u pd=25.52u
.ends mirror
