.subckt rref top bottom sub
* rhigh sets the negative tc1 that cancels the rppd body
xrhigh top mid sub rhigh w=1u l=11.22u b=0

* four straight rppd segments, no bends
* lengths from tools/size_rref.py, tc1 centred between wcs and bcs
xrppd1 mid n1 sub rppd w=0.5u l=114.56u b=0
xrppd2 n1 n2 sub rppd w=0.5u l=114.56u b=0
xrppd3 n2 n3 sub rppd w=0.5u l=114.56u b=0
xrppd4 n3 bottom sub rppd w=0.5u l=114.56u b=0
.ends rref
