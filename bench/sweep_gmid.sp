gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, W = 1 um, |V_DS| = 0.6 V

* nmos: source at ground, gate at g
vg g 0 dc 0.6
vdn dn 0 dc 0.6
xn1 dn g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 dn g 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 dn g 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 dn g 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn5 dn g 0 0 sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 dn g 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos: source and well at g, gate at ground, drain 0.6 V below the source
vdp g dp dc 0.6
xp1 dp 0 g g sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 dp 0 g g sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 dp 0 g g sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 dp 0 g g sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5 dp 0 g g sg13_lv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp6 dp 0 g g sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg]
save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg]
save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg]
save @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg]
save @n.xn6.nsg13_lv_nmos[ids] @n.xn6.nsg13_lv_nmos[gm] @n.xn6.nsg13_lv_nmos[gds] @n.xn6.nsg13_lv_nmos[cgg]
save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg]
save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg]
save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg]
save @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg]
save @n.xp6.nsg13_lv_pmos[ids] @n.xp6.nsg13_lv_pmos[gm] @n.xp6.nsg13_lv_pmos[gds] @n.xp6.nsg13_lv_pmos[cgg]
dc vg 0.1 1.2 0.01
wrdata sweep_gmid_nmos.txt @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg] @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg] @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg] @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg] @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg] @n.xn6.nsg13_lv_nmos[ids] @n.xn6.nsg13_lv_nmos[gm] @n.xn6.nsg13_lv_nmos[gds] @n.xn6.nsg13_lv_nmos[cgg]
wrdata sweep_gmid_pmos.txt @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg] @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg] @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg] @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg] @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg] @n.xp6.nsg13_lv_pmos[ids] @n.xp6.nsg13_lv_pmos[gm] @n.xp6.nsg13_lv_pmos[gds] @n.xp6.nsg13_lv_pmos[cgg]
let points = length(@n.xn1.nsg13_lv_nmos[ids])
echo "points = $&points"
.endc
.end
