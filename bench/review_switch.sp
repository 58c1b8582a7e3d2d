Share and track switch time constants
.include "$ROOT/cells/core/slice.spice"
.include "$ROOT/cells/core/sample_hold.spice"
.param v_node=0.3
.option method=gear reltol=1e-4
.csparam v_node_cs={v_node}

vsupply vdd 0 dc {vdd}
vnode vc 0 dc {v_node}

* slice with its share switch closing onto a discharged plate
xslice vc plate gate_share gate_reset 0 slice
vshare gate_share 0 pwl(0 0 1n 0 1.1n {vdd})
vreset gate_reset 0 dc 0

* hold with its track switch closing onto a discharged hold1
xhold vc hold2 gate_track gate_transfer 0 sample_hold
vtrack gate_track 0 pwl(0 0 1n 0 1.1n {vdd})
vtransfer gate_transfer 0 dc 0
.ic v(plate)=0 v(xhold.hold1)=0 v(hold2)=0

.control
set num_threads=1
tran 0.01n 100n uic
let level = 0.632*v_node_cs
meas tran share_at when v(plate)=$&level rise=1
meas tran track_at when v(xhold.hold1)=$&level rise=1
let tau_share = (share_at - 1.05e-9)*1e9
let tau_track = (track_at - 1.05e-9)*1e9

* the plate and hold1 lag the ramping vc by their time constants, and the
* difference refers to v_r at the ramp of 1.2 uA into c_in+ and one slice
let slope = 1.2e-6/22e-12
let residue = 100*(tau_share - tau_track)*1e-9*slope/v_node_cs
echo "tau_share_ns = $&tau_share"
echo "tau_track_ns = $&tau_track"
echo "lag_residue_pct = $&residue"
.endc
.end
