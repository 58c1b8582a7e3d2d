Funtick drift at one supply and temperature against 1.2 V and 27 C
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/funtick.spice"
.include "$ROOT/bench/harness.inc"
.include "$ROOT/bench/near_lock.inc"
.include "$ROOT/bench/accuracy.inc"
.include "$ROOT/bench/lock_point.inc"
.csparam range_cs={low_range}

vsupply vdd 0 dc {vdd}
renable vdd enable 1k

* 90 and 47 cycles at the slowest corner frequencies, from the near-lock state of the
* corner with the point's supply; the reference point
* uses the same models with only supply and temperature changed
.control
set num_threads=1
save v(clk)
if range_cs > 0.5
  tran 16n 250u 0 $&edge_step_low
else
  tran 2n 60u 0 $&edge_step
end
wrdata drift_point.txt v(clk)

option temp=27
alter vsupply dc=1.2
alter vload dc=1.2
if range_cs > 0.5
  alter vrange dc=1.2
  tran 16n 250u 0 $&edge_step_low
else
  tran 2n 60u 0 $&edge_step
end
wrdata drift_reference.txt v(clk)
.endc
.end
