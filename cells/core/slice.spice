* one 2 pF unit of C_SW with its share and reset switches
.subckt slice vc plate share reset vss
* share: 0.6 um keeps tau near 8 ns at ss, 85 C and 1.08 V, where 0.5 um reaches 9.9 ns
xshare vc share plate vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* reset the same size as share, so an active slice leaks from vc as much as an idle one
xreset plate reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* 2.00 pF unit (1.5 fF/um2 and 0.04 fF/um of edge)
xcap plate vss cap_cmim w=36.46u l=36.46u
.ends slice
