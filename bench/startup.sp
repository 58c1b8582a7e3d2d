Funtick start-up, high range, from a supply ramp and from enable rising
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/accuracy.inc"
.param low_range=0
.csparam vdd_cs={vdd}

* supply, enable pin tied to it or driven
vsupply vdd 0 pwl(0 0 10u {vdd})
venable enable_source 0 dc 0
renable enable_source enable 1k
rtie vdd enable 1k

.control
set num_threads=1
save v(clk)
let level = vdd_cs / 2
let cycles = 16
let agreement = 1e-3
let segment = 2u
let segments = 76

* pauses half a segment off the ends of the runs, since a pause that falls on a run's last point
* is kept and stops the next run at its first
let index = 0
while index < segments
  let pause = (index + 0.5) * segment
  stop when time = $&pause
  let index = index + 1
end

let case = 0
while case < 2

  * ramp case: the 10 us supply ramp from rest, enable tied to the supply
  * enable case: enable low while the supply ramps in 1 us, then rising at 2 us; the supply is
  * ramped rather than taken from an operating point, because the disabled circuit's operating
  * point does not converge at slow_cold (design notes)
  if case = 0
    set file = startup_ramp.txt
    let span = 150u
    alter renable r=1e12
  else
    set file = startup_enable.txt
    let span = 152u
    alter rtie r=1e12
    alter renable r=1k
    alter vsupply pwl = [ 0 0 1u $&vdd_cs ]
    alter venable pwl = [ 0 0 2u 0 2.001u $&vdd_cs ]
  end
  tran 4n $&span 0 $&edge_step uic

  * one segment at a time, until the last two windows of cycles agree at two pauses in a row,
  * because at a single pause a slow ring can be turning and its two windows agree by chance
  let agreed = 0
  let index = 0
  while index < floor(span / segment - 0.5) + 1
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
  wrdata $file v(clk)

  let case = case + 1
end
.endc
.end
