Null of the frequency detector in both ranges at the corner's supply and temperature
.include "$ROOT/bench/detector.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=0
.csparam vdd_cs={vdd}

.control
set num_threads=1
let f_high = 0
let f_low = 0
let ratio = 0
let null_supply = vdd_cs
let null_temperature = -300

let null_range = 0
.include "$ROOT/bench/null_search.inc"
let f_high = null_frequency/1e3

let null_range = 1
.include "$ROOT/bench/null_search.inc"
let f_low = null_frequency/1e3

echo "f_null_high_khz = $&f_high"
echo "f_null_low_khz = $&f_low"
let ratio = f_high/f_low
echo "null_ratio = $&ratio"
.endc
.end
