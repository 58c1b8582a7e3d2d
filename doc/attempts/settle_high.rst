settle_high
===========

The high range must settle within 0.2 % in at most 60 output cycles after a
5 % step at every corner. Attempts 0 to 3 were run on an earlier step bench
(``bench/step.sp`` up to commit f8bde6c: a step of current into ictl through
10 MΩ from a fixed voltage, calibrated on a free-running VCO copy, the loop
stepped once its last 16 periods agree, at most 64 cycles after the step),
whose injected current fell as ictl rose and so damped what it measured;
attempt 4 and the runs after it use the present bench. Every run below is
the step bench with ``signoff sim
signoff/funtick.toml step --corner CORNER --at low_range=N``, on the
extracted core unless marked schematic (``--schematic``); the figures of
attempts 0, 2 and 3 at the CI corners come from ``signoff sim
signoff/funtick.toml step -j 6`` and, for attempt 3 at tt and slow_cold,
from a clean-clone CI run stopped once its step runs had ended. "More than 64"
means that the run reached its 64 cycles without settling. The box points are
``make box`` (``tools/box.toml``): ff at 85 °C and 1.08 V, ss at -40 °C and
1.32 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - High range, settle cycles and opposite excursion
     - Low range, settle cycles
   * - 0
     - none: R_Z half an R_REF, C_OUT 20 units (40 pF), 8 on lift
     - slow_cold 47 and 11.9 %, tt 48 and 17.4 %, fast_hot more than 64
       and 24.6 %; the schematic core at fast_hot more than 64 and 20.0 %
     - slow_cold 42, tt 32, fast_hot 34, no opposite excursion
   * - 1
     - R_Z one R_REF (the second copy removed), schematic core
     - fast_hot 51 and 17.6 %, with a slow tail from the zero, now twice
       the vc pole's time constant
     - not run
   * - 2
     - R_Z 2/3 R_REF (one R_REF in parallel with two in series), C_OUT 24
       units (48 pF), 10 on lift
     - slow_cold 22 and 1.2 %, tt 34 and 6.3 %, fast_hot 58 and 12.8 %; box
       point ff, 85 °C, 1.08 V 63 and 9.0 %
     - slow_cold 56, tt 45; fast_hot stopped with "timestep too small" at
       235.004 us (node enable named), the same on a rerun; box point ff,
       85 °C, 1.08 V 62
   * - 3
     - R_Z 2/3 R_REF, C_OUT 22 units (44 pF), 9 on lift
     - slow_cold 29 and 4.2 %, tt 37 and 9.5 %, fast_hot 61 and 17.2 %
     - slow_cold 49, fast_hot 42; tt stopped with "timestep too small" at
       297.9 us (node enable named), in a clean-clone CI run

On the core of attempt 0, ``make box`` at ff, 85 °C and 1.08 V gave a
high-range run that ends 64 cycles after the step with no settled figure
(excursion 24.3 %) and 48 cycles in the low range; at ss, -40 °C and
1.32 V the VCO copy gave no clock edge, so that point has no figure. The
clean-clone CI run of 21:56 (commit 45977a1) gave the figures of attempt 0
at the three corners again, more than 64 cycles at fast_hot among them.

The attempts were chosen with a cycle model of the loop fitted to attempt 0
and attempt 1 (design notes, "High-range step rang at fast_hot"). It puts the
OTA's mirror lag at about 7 cycles at fast_hot against 4 at slow_cold. R_Z
buys damping and C_OUT trades it against the low range's speed, so no choice
of the two passives meets both ranges at fast_hot and at the box point with
margin. The remaining cure is an OTA whose mirror poles lie well above the
crossover at every corner (smaller load and mirror devices at the same
offset, or a current that follows F), which attempt 4 below tries, and the
core keeps attempt 0's R_Z and C_OUT. The stops that attempts 2 and 3 left
came in low-range step runs at the 8 ns largest step, where the traced stop
of attempt 4 also came from; attempts 2 and 3 were not rerun at 2 ns.

Current step at vctl across R_Z
-------------------------------

The present bench steps a current from zout into vctl, which flows back
through R_Z alone and puts no net charge on C_OUT. It is sized on a
free-running VCO copy whose vctl sits behind a copy of R_Z, so that it moves
the copy by 5.0 %, the loop steps from a lock whose last 16 periods agree
within 0.02 %, and the run lasts 122 nominal cycles after the step. Runs are
``signoff sim signoff/funtick.toml step --corner CORNER --at low_range=0``
on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - High range, settle cycles and opposite excursion
   * - 0, present bench
     - none (the core of commit f8bde6c)
     - tt 61 and 22.4 % (22.85 nA step), slow_cold 43 and 15.1 %, fast_hot 73
       and 29.4 % (31.5 nA); low range 17, 18 and 21 cycles (excursions 3.9,
       1.8 and 2.9 %), in the clean-clone CI run of commit bb1b28d
   * - 4
     - OTA tail twice the bias diode (200 nA), the output copies and the
       assist's sense copies at half the loads' width (0.6/9 um units), so
       that the load diodes' pole moves from 62 to 131 kHz at tt (53 to
       110 kHz at fast_hot) at the same transconductance within 9 %; runs
       on the tree of commit 253c953 (box points by ``signoff sim
       tools/box.toml step``), offset from a copy of the mismatch bench on
       that OTA
     - slow_cold 22 and 4.0 %, tt 41 and 8.3 %, fast_hot 45 and 12.8 %;
       low range 23, 19 and 21 cycles (excursions under 0.4 %); box point
       ff, 85 °C, 1.08 V 50 and 9.6 % (low range 28); box point ss, -40 °C,
       1.32 V high range 36 and 6.3 % (its post script run by hand, since
       the deck's copy search of that run printed failed measures, which
       the sign-off refuses; the low range was not finished). Offset sigma
       0.664 mV (high range) and 0.926 mV (low range), 100 samples. In the
       clean-clone CI run of commit 253c953 the lock run at tt stopped with
       "timestep too small" 42.33 us into its low range (node: a slice
       plate), so frequency_typical, power and range_ratio had no figure at
       tt. That stop was traced to a Newton iterate in the VCO's output
       buffer, in an 8 ns step across a clk edge (design notes, "The
       low-range lock run stopped at 42.3 us"); with the low range's largest
       step at 2 ns, as in the high range, the lock run at tt ran to its end,
       and the attempt is kept. The clean-clone CI run of 2026-12-25 at
       15:18 (commit 0ade299) gave tt 41 (8.3 %), slow_cold 22 (4.0 %) and
       fast_hot 45 (12.8 %) in the high range and 19, 24 and 21 cycles in
       the low range, offset sigma 0.667 and 0.931 mV; ``make box`` on the
       same benches gave 50 (9.6 %) and 29 cycles at ff, 85 °C, 1.08 V and
       36 (6.3 %) and 19 cycles at ss, -40 °C, 1.32 V

