Funtick drift at one supply and temperature against 1.2 V and 27 C, from the detector's null
.include "$ROOT/bench/detector.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=0
.csparam vdd_cs={vdd} range_cs={low_range}

.control
set num_threads=1
let f_point = 0
let f_reference = 0
let null_range = range_cs

* the run's own supply and temperature
let null_supply = vdd_cs
let null_temperature = -300
.include "$ROOT/bench/null_search.inc"
let f_point = null_frequency/1e3

* 1.2 V and 27 C on the same process corner
let null_supply = 1.2
let null_temperature = 27
.include "$ROOT/bench/null_search.inc"
let f_reference = null_frequency/1e3

let drift = 100*(f_point/f_reference - 1)
echo "f_point_khz = $&f_point"
echo "f_reference_khz = $&f_reference"
echo "drift_pct = $&drift"
.endc
.end
