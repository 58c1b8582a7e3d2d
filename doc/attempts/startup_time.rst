startup_time and startup_low
============================

Both rows need a whole-circuit transient from a supply ramp, and these runs
stop with ngspice's "timestep too small" before the loop locks. Each attempt
below was run with ``signoff sim signoff/funtick.toml startup --corner tt`` on
copies of the deck that differed only in the named change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt
   * - 1
     - gear, reltol 1e-3, supply source resistance 10 ohm
     - stops at 15.7 us (ramp case), node xdut.xbias.enable_b
   * - 2
     - as 1 with gmin 1e-10, rshunt 1e12, itl4 100; then reltol 1e-4
     - stops at 15.7 us and at 43.6 us, same node
   * - 3
     - largest step 4 ns; vntol 1e-4; abstol 1e-11 or 1e-14; chgtol 1e-16;
       trtol 1; maxord 1; KLU in place of Sparse; 20 fF or 1 Mohm on enable_b
     - stops between 10 and 55 us, same node
   * - 4
     - start-up stack gates moved from enable_b to vss behind one switch; the
       clamps on enable_b removed
     - stops at 13 us on enable_b, or on the enable pin without the clamps
   * - 5
     - supply source resistance 0.01 ohm, 0.1 ohm, 1 ohm
     - the first 60 us complete at 0.01 and 1 ohm and stop at 38.5 us at
       0.1 ohm; with 1 ohm and 200 us the ramp case completed, and the enable
       and reference cases stopped near 56 us

The ramp case that completed shows the loop locking about 150 cycles after
the ramp, with an overshoot to 5 MHz while the assist is active. The failure
is numerical and its cause is not found. The rows stay in
``signoff/pending``.

Later attempts
--------------

The stops were traced to Newton iterates at kilovolts after steps taken
across clock edges (see the design notes). With ``bench/accuracy.inc`` and
the supply as an ideal source the runs finish, and the row is missed on the
design, not on the simulator.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt
   * - 6
     - gear, reltol 1e-4, trtol 1, largest step 5 ns, ideal supply, no gmin
       or rshunt; final frequency from the run's own last 64 cycles
     - ramp case finished (150 us): 114 us to within 1 % of 1985.0 kHz,
       peak 5122 kHz at 58.7 us, while the assist drives vctl past lock
   * - 7
     - as 6 with a largest step of 1 ns (``bench/accuracy.inc``)
     - ramp case finished (150 us, 1246 s of CPU): 114.1 us to within 1 % of
       1985.02 kHz, peak 5124 kHz; the same as attempt 6 within 0.1 us, so
       the overshoot is the loop's and its fix is in the OTA assist
   * - 8
     - the core as extracted, C_OUT at 40 pF and R_Z halved for the loop's
       damping, the assist into C_OUT, trapezoidal integration at 2 ns
       (``signoff sim build/long.toml startup --corner tt``, ``make long``'s
       configuration)
     - both cases ran to the end and neither came within 1 % of the final
       frequency: 150 us charged for the ramp case and 140 us for the enable
       case, peak 5696 kHz. The VCO sits at its 488 kHz floor for about
       50 us while the assist (about 0.3 uA) charges 40 pF, then overshoots
       to 5.6 MHz and swings between 1.25 and 2.8 MHz until the end, so the
       doubled C_OUT halved the assist's slew and the overshoot is slewed
       back as slowly. The assist current, or a start level for C_OUT, has
       to grow with C_OUT.
   * - 9
     - eight of the twenty C_OUT units on a node that an inverter raises
       with enable, and the assist's output joined to the OTA's at vctl
       (the core as extracted, with the shielded routing; ``signoff sim
       build/long.toml startup --corner CORNER``, outside CI); the enable
       case now starts from rest with enable low until 30 us, because the
       disabled circuit's operating point does not converge at slow_cold
     - met: 66.51 us (ramp case) and 56.35 us (enable case) at tt, peak
       3829 kHz; 80.74 us and 69.27 us at slow_cold, peak 3589 kHz;
       65.94 us and 59.71 us at fast_hot, peak 4378 kHz
   * - 10
     - the bench as CI runs it: each case in 2 us segments, stopped once
       its last two windows of 16 cycles agree within 0.1 % at two pauses
       in a row, with the final frequency from the last window; the enable
       case ramps the supply in 1 us with enable low and raises enable at
       2 us (``signoff sim signoff/funtick.toml startup --corner CORNER``,
       commit d4f8e81)
     - met: 66.01 us (ramp case) and 57.91 us (enable case) at tt, peaks
       3829 and 3844 kHz, 1911 CPU s; 80.74 us and 71.61 us at slow_cold,
       peaks 3589 and 3580 kHz, 1799 CPU s; 65.53 us and 63.03 us at
       fast_hot, peaks 4378 and 4433 kHz, 2195 CPU s
