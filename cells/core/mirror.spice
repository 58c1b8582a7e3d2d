* branch mirror: diode and two branches, four equal fingers a device
* unit finger W=6.875u L=10u, 4 fingers = 275 um2 a device: ratio sigma near 0.15 %
* L=10u also sets the output resistance against the ripple on vc
.subckt mirror vdd pgate vr vc
xd1 pgate pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xd2 pgate pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xd3 pgate pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xd4 pgate pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u

* branch R
xr1 vr pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xr2 vr pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xr3 vr pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xr4 vr pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u

* branch C
xc1 vc pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xc2 vc pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xc3 vc pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
xc4 vc pgate vdd vdd sg13_lv_pmos w=6.875u l=10u ng=1 as=2.34p ad=2.34p ps=14.43u pd=14.43u
.ends mirror
