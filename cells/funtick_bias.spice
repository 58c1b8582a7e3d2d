.subckt funtick_bias vdd vss enable low_range ibranch iota
* control inverters
* L=0.5u keeps their leakage off the disabled supply current
xinvep enable_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinven enable_b enable vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvrp high_range low_range vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvrn high_range low_range vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos pair, 16 fingers against 4, each finger 0.1 uA
* W=6.6u L=2u keeps the pair deep in weak inversion (gm/ID near 29) so the current is PTAT
xpa pbias pbias vdd vdd sg13_lv_pmos w=26.4u l=2u ng=4 as=8.98p ad=8.98p ps=55.52u pd=55.52u
xpb nbias pbias degen vdd sg13_lv_pmos w=105.6u l=2u ng=16 as=35.9p ad=35.9p ps=222.1u pd=222.1u

* source degeneration
* 108u a segment, shortened from the 117u table estimate so that ibranch is 1.2 uA at tt
xrs1 vdd rmid1 vss rppd w=0.5u l=108u b=0
xrs2 rmid1 degen vss rppd w=0.5u l=108u b=0

* nmos mirror, units of 0.4 uA
* W=1u L=10u runs the nmos at a vgs that keeps the diode saturated at fast_hot
xnb nbias nbias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna pbias nbias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* branch output, three units
xnbr ibranch nbias vss vss sg13_lv_nmos w=3u l=10u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u

* ota reference, one pmos unit into eight iota units
xpiota niota pbias vdd vdd sg13_lv_pmos w=6.6u l=2u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u
* W=0.15u L=10u sets 12.5 nA at a vgs well clear of the off leakage
xnid niota niota vss vss sg13_lv_nmos w=1.2u l=10u ng=8 as=0.41p ad=0.41p ps=7.84u pd=7.84u

* iota: one finger always, seven more in the high range
* an off finger has its gate at vss and its source switch open, because either alone leaks nA at fast_hot
xnio0 iota giota0 siota0 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnio1 iota giota1 siota1 vss sg13_lv_nmos w=1.05u l=10u ng=7 as=0.36p ad=0.36p ps=6.86u pd=6.86u
xsio0 giota0 vdd niota vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsoff0 giota0 vss vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xssrc0 siota0 vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsio1 giota1 high_range niota vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsoff1 giota1 low_range vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xssrc1 siota1 high_range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* one long minimum-width pmos limits the pull-up to tens of nA once running
* the enable switch sits below it, so that its drain rests at vdd while disabled; with the
* switch at the top a floating node was driven to -12 V at the enable edge
xpstart stack vss vdd vdd sg13_lv_pmos w=0.15u l=154u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsen start enable_b stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnsense start nbias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkick pbias start vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* disable clamps
xpoff pbias enable vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnoff nbias enable_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnoffi niota enable_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnoffs start enable_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends funtick_bias
