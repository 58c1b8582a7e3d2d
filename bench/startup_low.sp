Funtick start-up from rest in the low range
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=1
.csparam vdd_cs={vdd}

* 10 us supply ramp, enable tied to it
vsupply vdd 0 pwl(0 0 10u {vdd})
renable vdd enable 1k

.control
set num_threads=1
save v(clk)
let level = vdd_cs / 2
let cycles = 16
let agreement = 1e-3
let segment = 16u
let span = 960u

* pauses half a segment off the run's end, since a pause on its last point would be kept
let index = 0
while index < span / segment
  let pause = (index + 0.5) * segment
  stop when time = $&pause
  let index = index + 1
end
tran 16n $&span 0 $&edge_step uic

* one segment at a time, until the last two windows of cycles agree at two pauses in a row,
* because at a single pause a slow ring can be turning and its two windows agree by chance
let agreed = 0
let index = 0
while index < span / segment
  let up = v(clk) gt level
  let points = length(up)
  let rises = up[1,points-1] gt up[0,points-2]
  let count = floor(mean(rises) * (points - 1) + 0.5)
  if count > 2 * cycles + 4
    let first = count - 2 * cycles
    let middle = count - cycles
    meas tran tail_first when v(clk)=$&level rise=$&first
    meas tran tail_middle when v(clk)=$&level rise=$&middle
    meas tran tail_last when v(clk)=$&level rise=$&count
    if abs((tail_last - tail_middle) / (tail_middle - tail_first) - 1) <= agreement
      let agreed = agreed + 1
    else
      let agreed = 0
    end
  end
  if agreed >= 2
    break
  end
  resume
  let index = index + 1
end
wrdata startup_low_ramp.txt v(clk)
.endc
.end
