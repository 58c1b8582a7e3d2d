Design review
=============

The plan was reviewed against the specification before design work began. Each
case below was worked by hand through the plan, and the plan was changed where
the case held. The right-hand column names the bench or test that covers the
case in this repository. Benches are in ``bench/`` and run through
``signoff/funtick.toml`` unless noted. Results of the first transistor-level
runs are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the hold tracking vc during share and the OTA reading it, the loop
       nulls the cycle average of the OTA input. At a duty of 0.5 the low range
       locks 5.3 % low and the high range 1.1 % low (range ratio near 8.35).
     - high
     - Two-stage holds on both sides. hold1 tracks during share, hold2 takes its
       charge during reset, and the OTA reads only the two hold2 nodes.
     - ``range_ratio`` at every corner (lock), and the row
       ``duty_independence`` (review_duty: the core driven by bench phases at
       share duties of 0.4 and 0.6, both ranges, limit 0.05 % of V_R).
   * - 2
     - A PMOS input pair over NMOS diode loads leaves about 50 mV of V_SD at
       slow_cold with V_R at 0.24 V, so gain and offset are lost.
     - high
     - Loads in moderate inversion with large area, input n-well at vdd, and
       the rule that the input pair keeps 100 mV of V_SD at slow_cold.
     - ota_op at slow_cold and at -40 C and 1.08 V (input V_SD and DC gain),
       and the settle rows at slow_cold (step).
   * - 3
     - The slice plates trail the ramping vc by R_share·C_slice times the
       slope, a steady error that moves with R_on over supply and temperature.
     - medium
     - R_track·C_hold1 = R_share·C_slice, so hold1 lags as the plates do.
       R_share·C_slice at most 10 ns at ss, 85 C and 1.08 V.
     - Rows ``share_time_constant`` (ss, 85 C, 1.08 V) and ``lag_match``
       (review_switch), the drift rows and ``range_ratio``.
   * - 4
     - The OTA's peak output current alone slews C_OUT too slowly at
       slow_cold, so start-up takes 86 to 128 us.
     - high
     - A start-up assist in the OTA adds output current while the two hold2
       nodes differ by more than its threshold.
     - ``startup_time`` at every corner (startup), and ota_assist for the
       assist's current.
   * - 5
     - The VCO's floor current bypasses ictl, so a step of 5 % of ictl moves
       the free-running frequency by only 3 to 4 %.
     - medium
     - The step is calibrated in the same deck on a free-running VCO copy held
       at the locked vctl, and the bench fails outside 5.0 ± 0.25 %.
     - step, both ranges, every corner (``bench/post/step.py`` refuses a
       calibration outside the band).
   * - 6
     - Settling measured against the run's own last periods passes by
       construction, and negative figures fail a lone maximum.
     - medium
     - Final is a mean over cycles that the row does not judge, and figures
       with nothing to measure print 0.
     - startup, startup_low, step and bias_start, and ``tests/test_measure.py``
       (a current that settles late, a run that never settles, zero when
       already settled).
   * - 7
     - Start-up on enable rising was never benched, though it is the normal
       wake-up of a sleep clock.
     - medium
     - startup and bias_start each print a second value from an enable-rising
       case under the same figure.
     - ``startup_time`` and ``bias_startup``.
   * - 8
     - Dividing the OTA tail by 8 in the low range doubles the loads' share of
       the offset, and the mismatch bench named no range.
     - medium
     - Loads and mirrors sized for offset at the low-range bias, and the
       mismatch rows run both ranges.
     - ``mismatch_error`` and ``offset_sigma`` with low_range 0 and 1.
   * - 9
     - Covering 0.4·F to 2.5·F over the reachable vctl window needs K_v of 4.3
       to 6.5 /V, which pushes the crossover to F/29 with too little phase
       margin.
     - medium
     - vctl window 0.4 V to VDD - 0.35 V, average K_v of at least 5.5 /V, and
       G_m set from the highest K_v so the crossover stays at or below F/40.
     - vco_tune at the three corners (rows ``vco_gain``, ``vco_cover_low``,
       ``vco_cover_high``) and the step rows at every corner. The step runs
       at the corners of the box outside CI are not run yet
       (``step_box_runs`` in ``signoff/pending``).
   * - 10
     - The R-side hold refreshes only through R_REF, so its injection residue
       builds up against the C side.
     - medium
     - C_R of at least 5 pF on vr.
     - The mismatch and drift rows, and the held difference at lock that the
       lock bench prints (``hold2_error_high_pct`` and ``hold2_error_low_pct``).
   * - 11
     - Splitting R_REF from sheet values alone ignores the heads' temperature
       coefficient and moves the wcs, -40 C residual to +0.46 %.
     - low
     - The split is set from sweeps of the kit's own rhigh and rppd cells,
       heads included, with TC1 centred between wcs and bcs.
     - rref_tc at tt, slow_cold and fast_hot, and the drift rows.
   * - 12
     - No bench's CPU time was known, and the bench list could overrun the CI
       budget.
     - low
     - The CPU time of every bench is measured at tt and the list fitted to
       the budget.
     - The CPU time table in the README.
   * - 13
     - The cascoded output cannot reach 0.3 V, and leakage into vctl must stay
       below about 43 pA.
     - low
     - vctl window from 0.4 V, and leakage into vc and vctl kept low at 85 C.
     - ota_range at the three corners (rows ``vctl_window_top`` and
       ``vctl_window_bottom``, and the balance current at out, which contains
       the idle assist's leakage).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With final taken from the start-up run itself, a reference that never
       starts (the VCO running at its floor) or any false lock at a steady
       wrong frequency passes both start-up rows.
     - high
     - Final comes from a separate run at the same corner that starts near
       lock with the bias running (bench presets in the loop, a bench kick
       into the beta multiplier). A start-up run that ends more than 1 %
       (frequency) or 2 % (current) away is charged its whole length.
     - startup, startup_low and bias_start (``bench/post/startup.py``,
       ``bench/post/bias_start.py``). bias_startup is met at the three
       corners. The start-up runs still stop in ngspice before they end, so
       startup_time is open (``doc/attempts/startup_time.rst``).
   * - 2
     - Drift and range ratio could be signed off on the schematic core,
       though the specification binds them on extracted transistors. Unequal
       plate wiring after layout moves the ratio outside its band while the
       schematic shows 8.00.
     - high
     - A kind analog configuration for funtick_core runs its extracted
       netlist in the lock and drift benches, with the other blocks as
       schematics. The three rows stay open until they pass there.
     - Not built yet. ``extracted_loop`` in ``signoff/pending``.
   * - 3
     - The precharge option cannot work with enable tied high, and a boost
       comparing vc with vr stays on at lock in the low range, where the
       ripple exceeds its threshold. The low range was never started from
       rest.
     - high
     - No precharge. The assist compares the two hold2 nodes, which do not
       move at lock. The low range is started from rest and checked against
       its own near-lock run.
     - ota_assist (assist current at 100 mV of held difference), ota_range
       (balance current at out), and the row ``startup_low`` (startup_low),
       which is open while its run stops in ngspice.

Review of the first cut
-----------------------

Rows P1 and P2 were found in the project's own later runs and were worked in
the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Off-state leakage into vc at ff and 85 C is about 16 nA against the
       1.2 uA branch (vc discharge, seven idle 2/0.13 um share switches, the
       reset switches), about -1.3 % of F.
     - high
     - Share and reset switches of 0.6/0.13 um, equal in both ranges, so vc
       sees eight equal leakages; a matched replica on vr; the vc discharge
       a minimum-length stack whose middle node is held at vdd while
       enabled.
     - The leakage bench and its row ``leakage_vc`` (vc against vr at lock,
       at most 0.1 % of F, both ranges); ``drift_high`` and
       ``range_ratio`` at fast_hot.
   * - 15
     - vctl and zout carry about 4 nA at ff and 85 C (discharge stacks and the
       idle assist copies), a 10 mV input error against the low range's tail.
     - high
     - No vctl discharge; zout discharged through a held minimum-length
       stack; the assist's idle up and down copies sized to cancel. The OTA
       tail is still divided by eight in the low range (design notes, on the
       low-range tail).
     - The leakage bench (vctl and zout lines), ``ota_gain`` and the
       vctl window rows at fast_hot in the low range, ``drift_low`` at
       fast_hot.
   * - 16
     - The hold switches leak on the C side only, which moves hold2_c with
       the share duty.
     - medium
     - Minimum transfer switch, track switch scaled with the share switch,
       the lag rule kept; the duty deck runs at the corner's locked period.
     - ``duty_independence`` at every corner in both ranges (review_duty),
       ``lag_match`` and ``share_time_constant`` (review_switch).
   * - 17
     - The start-up assist drives vctl directly, so start-up overshoots to
       about 5 MHz and settles past 100 us.
     - high
     - The assist current feeds zout (C_OUT) through its own port.
     - ``startup_time`` and ``startup_low`` at every corner, with the peak
       frequency printed (``peak_khz``), and ``startup_integrated``.
   * - 18
     - After layout the range ratio depends on slice 0's plate capacitance
       against the others'.
     - medium
     - One slice cell placed eight times in a common-centroid MIM array,
       every plate with the same route stubs, grounded shields between
       units.
     - The drawn core's configuration (``signoff/funtick_core.toml``): row
       ``plate_spread`` from the extracted netlist (under 2 fF) and the
       null ratio of the extracted core (``core_null_ratio``), and
       ``range_ratio`` from the lock bench, which runs the extracted core
       in the whole loop.
   * - 19
     - Whole-circuit transients stop with "timestep too small", a NaN in the
       whole solution.
     - high
     - Traced to Newton iterates at kilovolts after a step across a clock
       edge (design notes). Every whole-circuit deck includes one accuracy,
       whose largest step is 1/250 of the nominal period with the
       trapezoidal rule; the VCO's 200 um device and the bias start-up
       stack were mended.
     - Every whole-circuit bench at every corner; the rows still pending
       name the runs that do not finish yet.
   * - 20
     - The cycle-to-cycle period scatter after lock was numerical, so the
       lock check was widened to 0.3 %.
     - medium
     - The same accuracy, and the lock check back at 0.1 %.
     - The lock bench's lock check and its printed ``scatter_high_pct`` and
       ``scatter_low_pct``; ``settle_high`` and ``settle_low``.
   * - 21
     - The whole CI run took 49 minutes and 377 single-core minutes.
     - high
     - Shorter whole-circuit runs counted in cycles, the low range judged on
       fewer locked cycles.
     - The CPU table in the README (21 minutes 45 s on six cores, 125
       single-core minutes). The mismatch offset now comes from a few
       operating points a sample, the trapezoidal rule takes 30 % fewer
       iterations, and the lock runs start from each corner's own near-lock
       state. Drift, start-up and step runs were then cut in CI and run
       whole by ``make long``; since finding 22 none is cut, and the target
       is gone.
   * - P1
     - The loop rang for about 60 cycles after lock (50 % undershoot at tt)
       and swung from -63 % to +118 % at fast_hot, because the crossover sat
       near F/30.
     - high
     - C_OUT doubled to 40 pF and R_Z halved (two R_REF in parallel), which
       halves the loop gain and keeps the zero on the vc pole; each
       corner's lock run starts from its own near-lock state.
     - ``frequency_corners`` and ``range_ratio`` through the lock bench's
       0.1 % lock check at every corner; ``settle_high``,
       ``settle_low``, ``excursion_high`` and ``excursion_low``.
   * - P2
     - With the assist feeding C_OUT alone (the fix of row 17) and C_OUT at
       40 pF (row P1), the start-up at tt on the extracted core slewed
       through the VCO's floor region for 55 us, then peaked at 5696 kHz and
       rang between 1.2 and 2.8 MHz, never within 1 % by 150 us. A
       slew-limited loop whose drive has no zero rings with the vc pole's
       lag.
     - high
     - Eight of the twenty C_OUT units sit on a node (lift) that an inverter
       raises with enable, so zout starts near 0.4 vdd, below the lock
       voltage. The assist now joins the OTA's output at vctl, so its step
       across R_Z leads its ramp by R_Z·C_OUT, the vc pole at F; the step is
       a proportional term that ends when the assist lets go.
     - ``startup_time`` (peak printed as ``peak_khz``) and ``startup_low``
       outside CI at tt, slow_cold and fast_hot (README); ``leakage_vc``,
       ``assist_current`` and the lock bench in CI.

Review of the corners and drawn-core work
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Drift, start-up, step and the integrator's start were cut at 12 s in
       CI, so seven binding rows were judged at no corner; whole runs needed
       about ten single-core hours.
     - high
     - One accuracy for every whole-circuit deck, chosen by its edge error
       against a fine reference (``bench/accuracy.inc``: trtol 7 at reltol
       1e-4). Drift from the null of the open frequency detector at each
       point (``bench/drift.sp``), whose cycle map is iterated to its fixed
       point. Start-up and step runs that end once their figure is decided,
       with minutes only as runaway guards. The closed-loop drift kept as
       ``make drift_loop``.
     - The clean-clone CI report, with a figure for every binding row at
       every corner it names, and the README's CPU table from that run.
   * - 23
     - The integrator's start-up deck stops at 12.5 us at tt.
     - high
     - The first runaway iterate traced to a step across a rising clk edge
       into the kit flip-flop; three attempts recorded in
       ``doc/attempts/startup_integrated.rst``.
     - ``startup_integrated`` through soc_start at tt in CI and at the other
       corners by ``make startup-corners``; the row stays in
       ``signoff/pending`` with the time at which each run stops.
   * - 24
     - Stacks of short units where one device would do cost about 30 % of
       the device evaluation.
     - medium
     - The VCO's reference and the bias start-up pull-up are single devices
       again, after their currents were compared with the stacks at each
       corner (design notes); stacks stay in the mirror, the OTA loads and
       the drawn core, where matching or the drawing needs them.
     - The README's CPU table and device count.
   * - 25
     - core_null drove the core with bench pulses and vctl at 0.6 V, and its
       null lay 0.18 to 0.22 % above the closed-loop lock.
     - medium
     - The null bench: bias, extracted core and transistor phase generator
       driven by a bench clock through kit cells, the OTA's output current
       as the null, vctl at the point's lock voltage.
     - The goals ``null_lock_high_*`` and ``null_lock_low_*`` of
       ``signoff/funtick.toml`` at tt, slow_cold and fast_hot (within
       ±0.1 %), and core_null in ``signoff/funtick_core.toml``.
   * - 26
     - ``make run`` failed on a fresh clone: no layout, and gdstk installed
       only by CI.
     - medium
     - ``make run`` builds the layout; ``make setup`` installs what the
       drawing needs.
     - ``make run`` on a fresh clone, recorded in the README.
   * - 27
     - The high range settled in 75 cycles at fast_hot (limit 60).
     - high
     - The step bench runs at every corner in CI; it found the OTA's mirror
       lag (about 7 cycles at fast_hot) beside the cancelled vc pole. R_Z at
       2/3 R_REF with C_OUT at 48 or 44 pF took fast_hot to 58 and 61
       cycles, but each left a low-range step run that stops in ngspice,
       so the core keeps R_Z at half an R_REF and C_OUT at 40 pF; three
       attempts are recorded in ``doc/attempts/settle_high.rst``, and row 29
       gives the fix.
     - ``settle_high``, ``settle_low``, ``excursion_high`` and
       ``excursion_low`` at every corner in CI, and ``make box`` at ff,
       85 °C, 1.08 V and ss, -40 °C, 1.32 V.
   * - 28
     - Step figures were read where the run ends, 64 cycles after the step,
       and tt passed only through the 10 MΩ injection into ictl.
     - medium
     - Those figures are written as unsettled or missed.
     - README results and ``signoff/pending``.
   * - 29
     - A 5 % current step at vctl across R_Z settled in 61 (tt) and 73
       (fast_hot) cycles.
     - high
     - Tail doubled, OTA copies half-width: mirror pole 62 to 131 kHz.
     - Step bench at every corner in CI; ``make box``.
