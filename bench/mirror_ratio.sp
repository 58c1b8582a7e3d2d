Branch-mirror ratio, r branch into r_ref and c branch held at the same voltage
.include "$ROOT/cells/core/mirror.spice"
.include "$ROOT/cells/core/rref.spice"
.option method=gear reltol=1e-6 abstol=1e-15

vsupply vdd 0 dc {vdd}
ibranch pgate 0 dc 1.2u
xmirror vdd pgate vr vc mirror

* both branch currents read through zero-volt sources
vsense_r vr r_top dc 0
xrref r_top 0 0 rref
evc c_drive 0 vr 0 1
vsense_c vc c_drive dc 0

.control
set num_threads=1
op
let ratio_error_pct = 100*(i(vsense_c)/i(vsense_r) - 1)
let branch_ua = 1e6*i(vsense_r)
let v_r_mv = 1000*v(vr)
echo "branch_ua = $&branch_ua"
echo "v_r_mv = $&v_r_mv"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
