* one 2 pF unit of C_SW with its share and reset switches
.subckt slice vc plate share reset vss
* share: 0.8 kohm tt, 1.8 kohm at ss 85 C 1.08 V, tau 3.6 ns
xshare vc share plate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset settles the plate to 0.1 % well inside the half cycle
xreset plate reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 2.00 pF unit (1.5 fF/um2 and 0.04 fF/um of edge)
xcap plate vss cap_cmim w=36.46u l=36.46u
.ends slice
