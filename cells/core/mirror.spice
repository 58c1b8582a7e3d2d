* branch mirror: diode and two branches, four equal fingers a device
.subckt mirror vdd pgate vr vc
* gm/ID 8 at 1.2 uA and 275 um2 a device (tools/size_core.py), ratio sigma near 0.15 %
xd1 pgate pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xd2 pgate pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xd3 pgate pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xd4 pgate pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u

* branch r
xr1 vr pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xr2 vr pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xr3 vr pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xr4 vr pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u

* branch c
xc1 vc pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xc2 vc pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xc3 vc pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
xc4 vc pgate vdd vdd sg13_lv_pmos w=2.85u l=24u ng=1 as=0.97p ad=0.97p ps=6.38u pd=6.38u
.ends mirror
