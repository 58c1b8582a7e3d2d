Design notes
============

Each entry records a design failure met while building the design, its
cause and the fix. Figures name the bench and corner that showed them, run
with ``signoff sim signoff/funtick.toml BENCH --corner CORNER``. Figures
marked "DC sweep" come from short DC sweeps of the OTA alone (its output held
at 0.6 V, the inputs swept by ±100 mV) that were run while designing and are
not kept, because ota_op, ota_range and ota_assist now cover the same
quantities.

Loop and OTA
------------

OTA transconductance sized a thousand times too small.
   The first OTA was sized for a transconductance of about 2 nS, from a slip of
   units in the crossover formula (K_v·G_m·V_R/(2π·C_OUT) at F/50 with
   C_OUT = 20 pF gives 2.1 uS, not 2.1 nS). It needed a series-parallel current
   division of about 150 devices and a leakage budget of femtoamperes at vctl,
   and the gate tunnelling of its 250 um² pull-up mirror, drawn into the diode
   side only, gave a built-in offset of 3 mV in the high range and 12 mV in the
   low range.
   It was replaced by a plain symmetrical OTA, now with a 200 nA tail and
   output mirrors of ratio 1/2 (1.4 uS at tt in the high range, 0.20 uS in
   the low range; the entry on the high-range step gives the reason).

Long NMOS devices have almost no threshold.
   The kit's long-channel NMOS conducts about 20 nA per square at
   V_GS = 0.1 V (gm/ID tables, L = 10 um), so OTA loads of 50 um² at the
   low-range bias sat at V_GS of 16 mV at fast_hot (DC sweep) and the mirrors copying them
   failed. The loads are now long and narrow (W/L = 0.017, their copies
   half as wide), which keeps V_GS above 0.1 V at fast_hot in the low range. At
   W = 0.6 um and L = 36 um the loads still set most of the offset (sigma
   0.75 mV high range, 0.94 mV low range, 20 samples), so they were doubled in
   both dimensions to 1.2 um by 72 um (0.46 mV and 0.56 mV; mismatch bench at
   tt with ``--samples 20``).

Systematic OTA offset from the turn-round mirror.
   The copy of the right-hand load ran at 0.7 V of V_DS against 0.14 V on its
   diode and carried a third more current, a systematic offset of 5 mV (DC sweep). A
   cascode on the copy, biased like the output cascode, brings its drain to
   the loads' voltage, and the balance error fell to 0.3 mV at tt (ota_range
   prints it as balance_na, -0.47 nA at 1.44 uS in the clean-clone CI run of
   2026-12-25 at 15:18).

Assist leakage through an NMOS output mirror.
   The first pull-down assist drove a wide NMOS at out from a node held 20 mV
   above vss, which leaked 10 nA at tt (DC sweep). The assist now passes its excess
   current through a PMOS copy into a diode of the kit's highest-threshold
   NMOS (L = 0.13 um), so the idle output device only mirrors the PMOS copy's
   leakage. At fast_hot the two idle assist paths still leak 1 to 3 nA (DC sweep;
   ota_range prints 1.22 nA of net balance current), which
   is an offset of about 1 mV in the high range and 3 mV in the low range.
   The entry on idle assist leakage below gives the fix.

Idle assist leakage into vctl and zout at 85 C.
   With the assist on vctl, the two idle boost paths and the vctl and zout
   discharge stacks (0.3/2 um) drew 2.58 nA from vctl and 1.45 nA from zout
   at fast_hot (leakage bench), a frequency error of -0.98 % through the
   high range's 1.37 uS. The vctl discharge was removed, since vctl follows
   C_OUT through R_Z, and the assist now charges C_OUT through its own port,
   so that its current takes no step across R_Z. The boost devices are pairs
   of PMOS in series (3.6/4 um each), and the down path's PMOS copy has half
   their width, because its drain sits near vss and it leaks about twice as
   much there as boost_up does at zout. A first try with an L = 1 um NMOS
   mirror leaked 4.6 nA at fast_hot, since a longer lv NMOS leaks more in
   this kit. In the low range at fast_hot the leakage bench now gives
   +5.2 pA into vctl and -0.07 pA into zout, +0.008 % and -0.0001 % of F
   (clean-clone CI run of 2026-12-25 at 15:18, on the OTA with the 200 nA
   tail).

Leakage bench on a transient operating point.
   With the OTA's tail at 200 nA, every operating point of the leakage bench
   at slow_cold in the low range missed Newton, gmin and source stepping and
   fell back to ngspice's transient op, whose default 10 us ends before the
   low-range loads have charged: vctl read -6.76 nA and the holds up to
   0.22 nA, a wrong state (``signoff sim signoff/funtick.toml leakage
   --corner slow_cold --at low_range=1``). The bench now runs its fallback
   transient op for 1 ms, as the OTA benches do, and reads -83 pA at vctl and
   under 1 pA on the holds there.

Sense copies shorter than the loads.
   The assist's sense devices were first single 0.15/9 um NMOS with the
   loads' W/L. At fast_hot a single unit carried twice the current of the
   eight-unit load stack, and 3.5 times at the low range's 6.25 nA, so both
   assists idled half on and the OTA's transconductance read 14.3 uS in the
   high range (ota_op). Four 0.6/9 um units still idled on at slow_cold in the
   low range, where the gain fell to 45 dB. The sense devices are now stacks
   of eight units like the loads (half their width, like the output copies),
   and the boost ratio was raised from 8 to 12 to
   keep the assist current above 0.2 uA at 100 mV (0.25 uA at fast_hot,
   ota_assist).

Devices longer than 10 um.
   The OTA's 1.2/72 um loads are now stacks of eight 1.2/9 um units and its
   0.6/72 um turn, output and sense copies stacks of eight 0.6/9 um units, the cascode diodes stacks of two 0.15/10 um units, and
   each branch-mirror device three 11.4/8 um units of four fingers, with the
   same area, so the same mismatch. A stack is not a single long device in
   this kit: its gate voltage at a given current is higher, so every copy
   that must match a stack is built as the same stack.

OTA tail kept divided in the low range.
   Keeping the tail at 100 nA in both ranges and dividing only the output
   current by eight was considered. Every way of dividing the output current
   puts either an off switch or an off copy (a long NMOS, which leaks
   nanoamperes at 85 C) on the output path, and the leakage at vctl is
   compared with the low range's transconductance, which must be divided by
   eight in either case. The tail is therefore still divided by the bias,
   and the leakage was removed at its sources instead. ota_gain is at least
   55.0 dB at every corner in both ranges (ota_op).

Wide single fingers leave the model's range.
   A PMOS of W = 105.6 um written as one finger carried a seventh of the
   current of sixteen 6.6 um fingers, and W = 20 um carried 15 % less than
   four 5 um fingers (a DC deck of single devices at tt, not kept). Devices wider than about 10 um are now written with ng
   fingers of at most 10 um.

Loop ringing after lock.
   With C_OUT at 20 pF and R_Z equal to R_REF the loop rang for about 60
   cycles after lock, with an undershoot of about 50 % after the first peak
   and a ring period of about 40 cycles (lock deck cut to 40 us, at tt). At
   fast_hot the ringing was far worse. The crossover sat too near F/30,
   where the sampling delay and the poles of the holds leave too little
   phase margin. C_OUT is now twenty units (40 pF) and R_Z two R_REF in
   parallel, which halves the loop gain V_R·K_v·g_m/(s·C_OUT) and keeps
   R_Z·C_OUT equal to R_REF·C_IN+, so the zero stays on the vc pole. A test
   copy of the whole circuit with this loop filter (lock deck, 40 us,
   trapezoidal integration, not kept) undershot by 18 % at tt. On the
   extracted core the lock runs of the clean-clone CI run undershoot by
   about 20 % and settle within 0.1 % in about 50 cycles at every corner.
   The start-up paid for it: the assist now slews 40 pF, the VCO waits at
   its floor for about 50 us and then overshoots to 5.7 MHz, and the start-up
   run at tt never came within 1 % (attempt 8 for startup_time). The assist
   current, or a start level for C_OUT, has to grow with C_OUT.

Start-up slewed through the VCO's floor and rang after lock.
   The ramp case of the start-up bench at tt on the extracted core (test
   copies of the bench's netlist with the ramp case alone and vctl, zout,
   vc and the holds recorded, 150 us each, not kept) showed two causes. The
   assist, about 0.4 uA into 40 pF, took zout from 0 V to 0.5 V in 55 us,
   while the VCO sat near its floor (488 kHz) up to about 0.45 V. vc had
   meanwhile saturated near 1.1 V, and its ten-cycle pole then kept the
   assist on well past lock: the frequency peaked at 5696 kHz and rang
   between 1.2 and 2.8 MHz until the end. With seven of the twenty C_OUT
   units moved onto a node that rises with enable (and with the supply when
   enable is tied high), zout started at 0.415 V and the slew took 15 us,
   but the ringing remained (peak 4760 kHz, within 1 % after 113.5 us). A
   ring whose swing is far outside the OTA's linear range is a slew-limited
   loop with a lag: the assist fed into C_OUT alone has no zero, so its ramp
   arrives a vc pole late. Fed into vctl, its step across R_Z leads the ramp
   by R_Z·C_OUT, which is the vc pole at F. The copies with the assist into
   vctl came within 1 % after 72.6 us (seven lifted units, peak 3983 kHz),
   66.2 us (eight, 3835 kHz) and 68.6 us (eight, with the boost devices at
   half width, 3005 kHz). The core now has eight units on the lift node,
   driven by an inverter from enable_b, and the assist's output joins the
   OTA's at vctl; the boost devices keep their width, so the idle leakages
   of the two assists still cancel. A behavioural model of the loop
   (ten-cycle vc pole, two-cycle hold, tanh OTA with the dead-zone assist
   and a 2.5 us lag in the OTA's mirrors) reproduced these trends within
   25 us and was used to choose the variants; it is not kept.

High-range step rang: the OTA's mirror pole.
   A current step at vctl that acts across R_Z (a bench source from zout
   into vctl, sized on a free-running VCO copy to move it by 5 %, the run
   122 cycles long) settled in 61 cycles at tt (first opposite excursion
   22.4 %) and 73 at fast_hot (29.4 %) in the high range (``signoff sim
   signoff/funtick.toml step --corner tt --at low_range=0``, on the core of
   commit f8bde6c). The zero of R_Z·C_OUT cancels the vc pole and leaves
   nothing to pay for the OTA's lag: an AC run of the OTA (scratch deck on
   the OTA harness, not kept) put its transconductance's -3 dB point at
   62 kHz at tt and 53 kHz at fast_hot, set by the load diodes' nodes, which
   carried 50 nA into three 86 um² gates each (the load, its output copy and
   the assist's sense copy); that is a lag of about 6 cycles at tt and 8.5 at
   fast_hot, since the pole does not follow F. The tail is now twice the
   bias diode (200 nA, 25 nA in the low range) and the output and sense
   copies are half the loads' width, so each load diode carries twice the
   current into two thirds of the gate area and passes half of it on: the
   -3 dB point moved to 131 kHz at tt and 110 kHz at fast_hot, the
   transconductance changed by -9 % and the assist current by -4 % at tt.
   The same step now settles in 41 cycles at tt (8.3 %), 22 at slow_cold
   (4.0 %) and 45 at fast_hot (12.8 %) in the high range, and in 19, 24 and
   21 cycles in the low range (clean-clone CI run of 2026-12-25 at 15:18). The
   offset sigma went from 0.631 to 0.667 mV in the high range (100 samples,
   the CI runs of 11:52 and 15:18 that day), since the half-width copies add
   mismatch, and the power at tt from 10.10 to 10.24 uW.
   Changing R_Z and C_OUT alone was tried first (three attempts, recorded
   with the runs in the attempts for settle_high): it trades the high
   range's damping against the low range's speed and could not meet both
   with margin.

VCO and phase generator
-----------------------

Phase gaps collapsed with rail-gated starving devices
   The first gap delays were starved inverters whose long starving devices had their gates at the rails.
   The channel charge of those devices sits on the inner node and was shared onto the small output node
   at each edge, so the delay fell to under 1 ns whatever the channel length. The gap delays are now plain
   long-channel inverters (W = 0.15 um, L = 4 um), which gave 8.5 to 12.5 ns at tt, slow_cold and fast_hot.

Phase generator over its current budget
   The first generator used long inverters with wide pmos and large output drivers, and drew 0.79 uA at
   2 MHz. The drivers were reduced to inverters sized for the switch loads and the gap inverters narrowed,
   which brought the current to 0.49 uA at tt.

VCO top of range too low
   With a 1:4 output mirror from the pair load, the high range saturated at 3.4 MHz at vctl = 0.85 V, because
   the input pair was fully switched. The output device was widened to a 1.75:4 ratio, which gave 5.2 MHz at tt.
   The fast_hot corner still reaches only 4.3 MHz at vdd - 0.35 V.

Operating point at slow_cold
   The tuning bench put an initial condition on one ring node and failed at slow_cold ("timestep too small"
   at the operating point). Every point now starts from the disabled state with enable rising after 20 ns
   through 1 kOhm, which needs no initial condition, and the bench runs at every corner.

Floor current did not follow the range
   The floor mirror fed ictl directly, so the range switch on the pair load never divided it, and the low
   range ran at 570 kHz with vctl at 0 V and 0.4 V. The floor is now an nmos sink on the pair load node
   (pgm), mirrored from the tail diode, so the eight-unit load divides it with the pair current. At tt the
   low range is one eighth of the high range within 0.4 % from 0 V to 0.5 V.

Ring frequency not proportional to ictl
   With L = 0.5 um inner devices the ring's frequency per nanoampere fell by 11 % from 25 nA to 400 nA,
   because the inner devices' own resistance added a delay that does not scale with the current. Minimum
   length inner devices hold it within 2 %, and the output mirror was cut to 0.9/4 because the ring is
   faster per nanoampere.

Range ratio off by 4 to 5 % in the upper window
   At tt the low range runs 4 to 5 % above one eighth of the high range from vctl = 0.6 V upwards. The
   mirrors run in weak inversion, where the drain voltage moves the current strongly, and their diode
   voltages drop by about 75 mV when the unit current falls by eight. The pmos starving leg (xpbn into
   xpbp) carries 1.39 times ictl in the high range and 1.64 times in the low range. Lengthening the mirrors
   to 4 um or biasing the pmos starving devices straight from pgm moved the error to -6 %. The locked
   frequency does not depend on it, since the loop sets vctl in each range, so it is left as it is.

Coverage at ff and -40 C
   With the floor at 8 % of the tail, the frequency at vctl = 0.4 V reached 1.3 MHz at ff, -40 C and
   1.32 V, because the reference current spreads by more than two over the corners. The floor sink was
   lengthened to 16 um (about 4 % of the tail) and the output mirror widened, which gives 0.78 MHz there
   and 5.6 MHz at the top of the window at ss, 85 C and 1.08 V.

Floor and gain at fast_hot
   At fast_hot the high range had a floor of 0.183 F and an average gain of
   5.0 /V (vco_tune), because the floor was 5.5 % of the tail there and the
   window is only 0.57 V wide. The floor sink is now two 0.15/10 um units in
   series, about 4 % of the tail, which raised the gain to 5.57 /V, and the
   output mirror was widened from 0.9 um to 1.7 um to lift the floor to
   0.206 F at fast_hot and slow_cold (vco_tune, high range). The low range at
   fast_hot still stops in ngspice, 21 us into its first point; a rerun of
   that point with a largest step of 0.05 ns passed the same instant with
   every VCO node inside the rails, so the cause is not found.

Core
----

Off-state leakage into vc at 85 C.
   At fast_hot the first core drew 16.5 nA out of vc against 0.2 nA out of
   vr (leakage bench, high range), a frequency error of -1.39 %: the
   0.5/0.5 um vc discharge, the seven idle 2/0.13 um share switches of the
   high range and the 1/0.13 um reset switches. The share and reset switches
   are now both 0.6/0.13 um, the narrowest width that keeps the share time
   constant near 8 ns at ss, 85 C and 1.08 V (review_switch, 9.9 ns at
   0.5 um). With equal sizes every slice leaks the same from vc whether it is
   idle or switching, so vc sees eight units in both ranges, and a replica of
   eight such switches (one device of eight fingers) on vr cancels them in
   the ratio. The vc and zout discharges are stacks of two minimum NMOS whose
   middle node a PMOS holds at vdd while enabled, so that the device on the
   held node sees a negative gate-source voltage. The hold's track switch was
   scaled with the share switch (0.3/0.13 um) and the transfer switch is
   minimum size. The leakage bench at fast_hot now gives 3.4 nA out of both vc
   and vr, a net +0.0007 % (high range) and +0.006 % (low range).

Bias
----

NMOS pair in weak inversion.
   The first beta multiplier used a wide NMOS pair. Its diode sat at 52 mV at
   fast_hot, below saturation, and ibranch came out 50 % high. The pair moved
   to PMOS, whose weak-inversion gate voltage is near 0.3 V.

Iota drain switches.
   Open drain switches on the low-range iota fingers leaked about 1 nA at tt
   and 20 nA at fast_hot, so the iota ratio fell to 4. An off finger now has
   its gate pulled to vss and a minimum-length source switch open.

Simulation time of the bias.
   The bias was first written with one instance for each unit (94 devices),
   which every time step of a whole-circuit run evaluates. Units are now
   fingers of one instance (28 devices) with the same currents at the three
   corners (bias_dc).

Start-up stack driven to -12 V at the enable edge.
   The fast_hot case of bias_start stopped with "timestep too small" 2 ns
   after enable rose. The start-up's sixteen series PMOS were switched at
   the top, so while disabled their nodes floated between off devices (0.48 V
   on the first). A run with a largest step of 0.05 ns passed the edge and
   showed the first stack node driven to -12.6 V, which no junction clamps
   below a PMOS in a well at vdd. The switch now sits at the foot of the
   stack, which keeps the stack at vdd while disabled, and bias_start settles
   within 1.45 us at every corner.

Benches
-------

Low-range start-up run stopping at tt.
   In the clean-clone CI runs of 21:14 and 21:56 the startup_low run at tt
   stopped with "timestep too small" at 330.2 us (node xdut.xbias.enable_b
   named), near lock and before the deck had seen its two 16-cycle windows
   agree. It had run to its end at 376 us on its own branch (commit
   27b927a), before that branch met trtol 7 and the single-device VCO
   reference. The low-range stops met so far (this one and the two step runs
   of the damping attempts) all come with the low range's 8 ns largest step;
   a test copy with 4 ns was started and stopped unfinished to free the
   machine. A later stop of the lock run, at 42.3 us, was traced to an
   8 ns step across a clk edge (entry below), and with 2 ns the startup_low run at tt runs to its end at
   360 us, its figure 153.68 us (``signoff sim signoff/funtick.toml
   startup_low --corner tt``, OTA of the high-range step fix).

Step runs that started off lock.
   The first step deck that ran whole started the loop from its own column
   of locked node voltages, taken on an earlier core. At every corner the
   first periods came out 5 to 6 % fast (2103 kHz at tt against 1981 kHz),
   vctl being 3.8 mV above the copy's lock voltage, and the 16 cycles before
   the step were still acquiring, so the post script refused them (2.2 % at
   tt; ``signoff sim signoff/funtick.toml step``). The loop now starts from
   the lock bench's near-lock state with vctl and zout at the voltage that
   the copy search found, runs until its last 16 periods agree, and only
   then takes the step.

Step bench's lock check and the post script's.
   The deck checked lock on the first 16 periods after 17.5 nominal cycles
   before its pause and the post script on the last 16 before the step,
   which may differ by an edge, so a slow_cold run passed the deck's 0.02 %
   and failed the post script's by 0.00003 % (``signoff sim
   signoff/funtick.toml step -j 6``, second attempt's core). The post script now checks
   the deck's own 16 periods.

VCO-copy search at the box points.
   At ss, -40 °C and 1.32 V the secant search on the VCO copy, started from
   slow_cold's lock voltage, stepped below the VCO's floor, found no edge
   and ended at vctl = 0 V (``make box``). Each move is now at most 50 mV
   and vctl stays between 0.3 V and vdd - 0.3 V.

Initial conditions on a port net are ignored.
   ``.ic v(xdut.xcore.vctl)`` was dropped with a warning, because vctl is a
   port of funtick_core and the net is named ``xdut.vctl``. The near-lock
   conditions now name the top-level net.

Whole-circuit transients stop with "timestep too small".
   Runs of the whole oscillator stopped at random times with ngspice's
   "timestep too small", naming a node held near a rail by a device in deep
   triode (share_a, track, plate0, enable_b in the bias). The time of failure
   moves with every change of options, so no single device is at fault.
   Tighter or looser tolerances, gmin and rshunt changes, backward Euler and
   more iterations a step did not remove it, and the failure stayed in the
   enable net when the gates on enable_b were removed. Two changes made the
   runs complete: a largest step of 5 ns (high range) and 20 ns (low range),
   so that no step is taken across a whole flat part of the cycle, and a
   supply source resistance of 1 ohm rather than 10 ohm in the start-up
   benches. Neither removed the cause, which the entry on kilovolt Newton
   iterates below describes, and both settings are gone.

Operating points of the leakage bench.
   With every held node forced, an operating point with vc below V_R failed
   to converge in the high range at fast_hot, and fell back to a transient
   operating point that ran for minutes. The bench now reaches each state
   with a DC sweep of vc from V_R. With the branch mirror off, its new stacks
   left middle nodes between off devices, and the operating point turned to
   NaN at reltol 1e-6. The mirror now runs from 2.4 uA, and a copy of it at
   the same drain voltages takes its current out of vc and vr. At slow_cold
   the operating point still failed to converge in both ranges, for the
   reason given in the entry on the OTA's two operating points: at abstol
   1e-15 every operating point of the bench fell back to a 10 us transient
   op, which either stopped with "timestep too small" or left the OTA
   unsettled (a transconductance of -1.53 uS at ss, -40 C and 1.08 V in the
   low range). At abstol 1e-14 every operating point of the bench converges
   through gmin stepping, at the three corners and the crossings in both
   ranges, and the six runs take 29 CPU seconds, where they took 498 s in
   the clean-clone CI run.

The ring stayed still after the operating point.
   At ff, -40 C and 1.08 V the drift bench's ring sat at its balanced
   operating point for the whole run, with clk high. The near-lock benches
   now put a 10 fC current kick into the first ring node, as noise would.

A lock check of 0.1 % refused locked runs.
   The lock check compares the mean frequency of the last 32 cycles with the
   32 before. At slow_cold the period still wanders by about ±0.2 % from cycle
   to cycle after lock, so a 0.1 % check refused runs that had locked. The
   check was widened to 0.3 %. The wander was numerical (see the entry on
   the period wander below), and the check is back at 0.1 %.

Leakage at 85 C on the fast corner.
   At fast_hot the low range holds its sampled difference 2.7 % away from
   V_R (lock bench), the held difference moves by 0.32 % between share duties
   of 0.4 and 0.6, and drift reaches -3.5 %. The OTA's idle assist leaks 1 to
   3 nA at fast_hot, an input offset of about 3 mV at the low range's
   transconductance, and the VCO's low-range floor gains an undivided current.
   The core's part is fixed (see the entries on leakage into vc and on idle
   assist leakage): the leakage bench at fast_hot now gives a total of
   -0.107 % (high range) and -0.011 % (low range) over every held node, and
   review_duty gives 0.044 % at fast_hot in the low range. The lock and drift
   benches at fast_hot have not been rerun with the new core.

Whole-circuit stops traced to kilovolt Newton iterates.
   The stops were followed on the smallest deck that shows them: the VCO
   driving the phase generator, vctl held at 0.56 V through 10 kOhm, and a
   10 us supply ramp at tt. With the supply through 1 mOhm it stopped at
   10.7 us, through 1 ohm at 38.2 us, and with gmin and rshunt added at
   128.1 us. Fed from the ideal source it ran to 200 us. A test copy of the
   kit's PSP library that reports every evaluation with a result above
   1e6 or not finite (a wrapper around the kit's psp103.osdi, used for this
   search only) showed the first bad evaluation in xvco.xni3 at 10.7415 us,
   with its source node at 3314 V. The iterates before it show the cause.
   A step of 2.3 ns was taken from the flat part of the cycle straight
   across the first clk edge, and the first Newton update moved clk from
   0.63 V to 204 V, clk_b to -1477 V and clk_n to 2230 V, while no device
   residual was above 25 uA. The kit's PSP models have no iterate limiting,
   ngspice factors the matrix with the pivot order it chose at the first
   time point (it reorders only on a zero pivot), and after a failed step it
   starts the shorter retry from the last iterate, so one iterate at
   kilovolts ends in NaN and every retry inherits it. The node shbb_x of the
   share_b driver, which floats at 1.25 to 1.33 V between two off PMOS in
   the high range, was not involved.

   Counting iterates above 10 V over the first 60 us of the same deck (supply
   through 1 mOhm, reltol 1e-4, trtol 1) gave more than 30 with a largest
   step of 5 ns and none with 1 ns. Every whole-circuit deck then included
   ``bench/accuracy.inc`` (gear, reltol 1e-4, trtol 1, largest step 1 ns,
   later the trapezoidal rule at 2 ns, see the entry on CPU time),
   gmin and rshunt are gone, and the bench supplies are ideal sources, except
   in the integrator's bench, which has its regulator's own resistance.

The period wander after lock was numerical.
   With a largest step of 5 ns and reltol 1e-4 the locked periods scattered
   by 0.114 % peak to peak about their five-cycle moving average (70 us high
   range at tt, 32 cycles), which hid the loop's own settling. With the
   accuracy of ``bench/accuracy.inc`` the same figure is 0.0041 % (lock at
   tt, ``scatter_high_pct``), and the lock check is back at 0.1 %. What is
   left after lock is the loop ringing by about ±0.05 % over some 40 cycles,
   which the moving average keeps out of the scatter.

Whole-circuit CPU time.
   At gear with a largest step of 1 ns a high-range microsecond cost about
   10 CPU seconds, 90 % of it in the evaluation of some 330 PSP devices
   (``rusage``: 80,742 Newton iterations, 218 s of 239 s in matrix load).
   This and the figures below come from test copies of the lock deck cut to
   10 us at tt (``signoff sim``, not kept), compared edge by edge with a
   0.5 ns gear reference. KLU changed neither the iterations nor the time.
   A 4 ns largest step moved the mean period by 0.055 %, because the
   accuracy of the edges rests on the largest step. The trapezoidal rule
   with a 2 ns step moved it by 0.006 % (gear at 1 ns: 0.009 %) with 30 %
   fewer iterations. A test copy of the lock bench with the doubled C_OUT
   on the schematic core then gave 1995.0 kHz, 249.47 kHz and scatter of
   0.0010 % and 0.0006 % at tt, the figures of the gear runs. With a 16 ns
   largest step in the low range the lock run on the extracted core stopped
   at 139.9 us at tt ("timestep too small" at 2e-20 s) and the low-range
   step run at 91.5 us (in the copy's phase generator). The low range now
   has the high range's 2 ns (see the entry on the low-range lock stop at
   42.3 us). Every whole-circuit deck uses this accuracy through
   ``bench/accuracy.inc``.

The low-range lock run stopped at 42.3 us: a step across a clock edge.
   With the OTA of the high-range step fix, the lock run at tt stopped with
   "timestep too small" 42.33 us into its low range, naming a slice plate of
   the core. A test copy of the kit's PSP library that reports every
   evaluation with a terminal outside -0.6 to 1.9 V or a residual that is
   not finite (a wrapper around the kit's psp103.osdi, search only, not
   kept) found the first bad iterate in the VCO's output buffer: a 5.5 ns
   step, taken at the 8 ns largest step from the flat low part of clk
   across its rising edge, put the gate of the last buffer stage at -1.8 V in
   its first Newton iteration, the phase generator's nodes followed to
   2.2 kV and the evaluations to NaN, which every shorter retry inherited.
   The core was not involved. Over the whole run such iterates are common:
   on the same low-range deck cut to 150 us the wrapper counted 843
   evaluations beyond 10 V with a largest step of 4 ns (worst 95 V, 608 CPU
   s) and 515 with 2 ns (worst 29 V, 852 s); 8 ns had reached 141 V before
   its stop. The high range at 2 ns reaches 56 V in 25 us and has run every
   bench without a stop. The low range now has the same 2 ns largest step,
   and the lock run at tt runs to its end (1982.03 and 247.747 kHz,
   ``signoff sim signoff/funtick.toml lock --corner tt``). A low-range
   whole-circuit microsecond costs about 1.9 times as much as at 8 ns (201
   against 106 CPU s for the first 43 us of that deck).

Whole-circuit accuracy chosen by edge error.
   The whole-circuit budget of CI cannot hold every binding row at every
   corner at trtol 1, so the accuracy was chosen again from test copies of
   the lock deck cut to 16 us in the high range at tt (``signoff sim``, not
   kept), compared period by period with a gear reference at reltol 1e-5
   and a 0.5 ns largest step:

   ======================================  ========  ===========  ============
   Setting (trapezoidal, 2 ns step)        CPU s     rms period   mean of 16
   ======================================  ========  ===========  ============
   reltol 1e-4, trtol 1                    164       0.005 %      0.000 %
   reltol 1e-4, trtol 7                    113       0.019 %      0.001 %
   reltol 3e-4, trtol 7                    85        0.041 %      0.001 %
   reltol 1e-4, trtol 7, vntol 1e-5        109       0.022 %      0.005 %
   reltol 1e-3, trtol 7                    60        0.159 %      0.011 %
   ======================================  ========  ===========  ============

   The first and last rows ran on the VCO with its twenty-unit reference
   stack against a reference run of that VCO, the others on the single
   device against a reference run of their own (the second row ran on both,
   115 s and 113 s). trtol 7 at reltol 1e-4 keeps the period-by-period error under
   0.02 % of a period, and is the accuracy of every whole-circuit bench. Its
   peak-to-peak scatter after lock (the lock bench's ``scatter_high_pct``)
   is larger than the rms error, 0.08 % at tt, because an edge now and then
   lands 0.2 ns off. That is a tenth of the settle rows' 0.2 % band.
   reltol 1e-3 costs half as much, but its 0.16 % period noise is near that
   band.

Stacks that neither matching nor the drawing needs.
   The VCO's reference (twenty 0.15/10 um NMOS units) and the bias
   start-up pull-up (sixteen 0.15/10 um PMOS units) are single devices
   again, since the stops that the stacks were meant to cure came from
   Newton iterates across clock edges. A DC deck of both forms side by side
   (``signoff sim``, not kept) gave the reference 117.0, 101.2 and 117.4 nA
   as a stack at tt, slow_cold and fast_hot, and 124.4, 111.4 and 119.0 nA
   as one 0.15/192 um device, which leaves the VCO's floor above its stack
   value at every corner. The pull-up gave 35.9, 28.4 and 43.6 nA as a
   stack into a node at 50 mV, and within 1 % of that as one 0.15/154 um
   device. The cost of a whole-circuit microsecond hardly moved (113 s
   against 115 s for 16 us), because devices whose terminals do not move
   are bypassed. The OTA's and the branch mirror's stacks stay, since they
   are matched and drawn.

Lock runs rang in from their near-lock state.
   Every lock run started 1 to 6 % away from its lock and took about 100
   cycles to settle within 0.01 % (runs of 60 us and 250 us at tt,
   slow_cold and fast_hot, not kept), so the runs needed 60 us and 250 us.
   Two causes were found. vctl_lock no longer matched the VCO, whose local
   gain at lock is about 18 % per mV at tt, and vc was preset to the held
   value although a run starts in a share phase, where vc sits below it.
   ``bench/lock_point.inc`` now holds vr, both holds and vctl of each corner
   and range to 0.1 mV, taken from the means over the last cycles of those
   runs, and vc below the held value by a share of V_R found at each corner
   from the first cycles' frequency error at two trial values. The lock
   runs then start within 0.5 % and are within 0.1 % after 16 cycles (lock
   at tt, slow_cold and fast_hot), and last 25 us and 150 us, judged on two
   windows of 16 and 12 cycles.

Mismatch operating points.
   Each mismatch sample took about 8 CPU s (``signoff sim signoff/funtick.toml
   mismatch --samples 10``, 154 s for 20 runs), most of it in 8,500 Newton
   iterations of ten operating points at reltol 1e-6. At reltol 1e-5 the
   same 20 runs took 104 s and no offset moved by more than 12 uV
   (0.004 % of frequency error), inside the bench's own 20 uV criterion.

Acquisition at fast_hot from a tt starting point.
   The lock runs started every corner from the control voltage that locks
   at tt (0.53 V) and from V_R = 0.3 V on the held nodes. At fast_hot that
   is 63 % below the locked frequency, the OTA and its assist slewed C_OUT
   for tens of cycles, and the frequency swung from -63 % to +118 % and back
   before it decayed (lock at fast_hot, 100 us). The near-lock state now
   comes from ``bench/lock_point.inc`` for each corner (vctl from each
   corner's tuning curve, V_R from each corner's lock run), and the
   acquisition from rest is left to the start-up benches.

Mismatch samples spent a minute each in a DC sweep.
   The offset was found by sweeping the input difference over 201 points at
   reltol 1e-6, which took 126,288 Newton iterations (58 s) a sample, and
   the crossing it gave moved by 0.03 mV with the sweep's step. A bench
   feedback source from the output current to the input found it in one
   operating point, but that operating point failed in 3 of 200 samples
   (clean-clone CI run). The bench now takes secant steps between operating
   points of the open OTA, which gave those samples in 3 to 8 s and agreed
   with the feedback loop within 0.6 uV. In 29 of 200 samples of the next
   clean-clone run an operating point fell back to a transient op, whose
   result scatters by a few pA, and the steps stopped short of 1 pA. The
   steps are now judged by the input error that the last current stands
   for (at most 20 uV), and a sample whose fallbacks land in different
   states (3 of those 29) is swept as before, which agreed with the
   feedback loop within 25 uV.

Two operating points of the OTA at slow_cold in the low range.
   ota_op at slow_cold in the low range found one of two states, depending
   on the netlist's form: loads at 0.141 V with the turn-round branch off,
   18.8 nA and 75.7 dB, or loads at 0.293 V with it on, 44.5 nA and 45.2 dB,
   under the row's 50 dB. The crossings run printed the first at ss, -40 C
   and 1.08 V. The first is not an operating point. In it the input pair
   drives 6.27 nA into each load stack while the stack passes 2.4 pA, and a
   transient started from it reaches the second state within 100 us. It is
   where ngspice's transient op stopped. At the bench's abstol of 1e-15 the
   Newton iterations do not settle on the kit's PSP devices, even when
   .nodeset starts them from the solution found at 1e-14 (tt, low range),
   so gmin and source stepping fail and ngspice falls back to a transient
   op. Its default length of 10 us is shorter than the time the low range's
   6 nA needs to charge the loads' gates. Both gains came from sweeps whose
   first points fell back in the same way.

   ota_op now runs at abstol 1e-14, where its operating points converge
   through gmin or source stepping, and every sweep starts at the operating
   point. A sweep point that still falls back (one at slow_cold and one at
   fast_hot, both in the low range) gets a 1 ms transient op, which settles,
   and the transconductance then agrees within 0.4 % with an AC analysis at
   the same operating point (a test copy, not kept). The new figure
   state_spread_mv (row ota_one_state, at most 1 mV) is the largest
   difference on six OTA nodes between the operating points from two
   starting guesses (loads low with the turn-round branch off, loads high
   with it on) and the state after 200 us of transient. It is at most
   0.032 mV at the three corners and at the crossings in both ranges, and
   309.7 mV with the old settings at slow_cold in the low range. The OTA has
   one state, and its devices are unchanged. At slow_cold in the low range
   it draws 44.5 nA against 354 nA in the high range and gains 73.1 dB, and
   the lowest gain is 56.3 dB at fast_hot in the low range (``signoff sim
   signoff/funtick.toml ota_op --corner CORNER --at low_range=R``).

Duty dependence of the extracted core in the low range.
   On the extracted core the held difference moved by -0.066 % of V_R
   between share duties of 0.4 and 0.6 in the low range at tt (review_duty,
   both 25 and 100 settling cycles), against +0.030 % on the schematic, and
   the crossings gave -0.070 % (ff, 85 C, 1.08 V) and -0.090 % (ss MOS, bcs
   passives). Copies of the extracted netlist of ``signoff sim
   signoff/funtick.toml review_duty --corner tt --at low_range=1`` were run
   with ngspice on that run's deck, each with some of Magic's coupling
   capacitors removed (figures in % of V_R):

   ========================================================  =====  ======
   Coupling capacitors removed                               Count  Shift
   ========================================================  =====  ======
   none                                                          0  -0.066
   share_b to vc (59.4 fF)                                       1  -0.065
   vcmid to vr (30.6 fF)                                         1  -0.066
   vctl to vr (16.9 fF)                                          1  -0.066
   vc to vr (3.5 fF)                                             1  -0.060
   vc and vr to the four hold nodes (8.6 fF)                     8  -0.056
   every one (3669 fF)                                         783  +0.028
   every one to vss                                            125  -0.068
   every one between two signal nets                           658  +0.027
   those of vc or vr with other signal nets                     74  -0.038
   those among the four hold nodes                               6  -0.038
   those of the hold nodes with other nets (not vc, vr)         68  -0.069
   those of the phase nets with other nets                      39  -0.035
   those of the branch mirror's stack joints                    51  -0.050
   vc to the r stack joint r23 (27.9 fF)                         1  -0.050
   track to the OTA's node right (22.2 fF)                       1  -0.032
   track to transfer (31.4 fF)                                   1  -0.066
   hold1_c to hold1_r (44.1 fF)                                  1  -0.044
   hold2_c to hold1_r (43.0 fF)                                  1  -0.067
   hold2_c to hold2_r (54.1 fF)                                  1  -0.072
   ========================================================  =====  ======

   The couplings first suspected (share_b to vc, vcmid and vctl to vr) do
   not move the difference. Three others make up the miss and are worth
   +0.072 % together: track to the OTA's node right, hold1_c to hold1_r, and
   vc to the middle joint of the mirror's r stack. The router ordered the
   tracks of a channel and the spines by name, so track and right were
   neighbours in the channel under the first C_OUT row, hold1_c and hold1_r
   in the channels under the switch row and the hold row and on their
   spines, and r23 and vc in the mirror's channel. The last two carry vc's
   step at the start of share onto vr, which settles with R_REF·C_R
   (1.25 us), so the part left when track opens depends on the length of
   share. The track edges reach right and from there, most likely through
   the input device's gate-drain capacitance, the floating hold2_r, whose
   time average then follows the share of the period that track is high.

   The router now places a vss track between neighbouring channel tracks of
   the c and r sides (vc, hold1_c, hold2_c and the c stack joints against
   their r counterparts) and between a phase net and any other signal but a
   phase. Between neighbouring spines of such nets whose spans overlap it
   places a vss spine, tied to every vss track it crosses. The extraction
   keeps 0.10 fF of vc to r23, 0.41 fF of hold1_c to hold1_r and 0.04 fF of
   track to right, and the wiring rose from 3669 to 4009 fF and the area
   from 0.283 to 0.290 mm² (``signoff run signoff/funtick_core.toml --only
   drawn -j 2``, DRC clean, LVS 172 devices and 13 ports). review_duty on
   the extracted core then gives, in % of V_R:

   ================================  ==========  =========
   Corner                            High range  Low range
   ================================  ==========  =========
   tt                                +0.021      +0.001
   slow_cold                         +0.018      +0.014
   fast_hot                          +0.029      +0.012
   ss, -40 C, 1.08 V                 +0.018      +0.014
   ss, -40 C, 1.32 V                 +0.017      +0.005
   ff, 85 C, 1.08 V                  +0.028      +0.011
   ff MOS, wcs passives              +0.018      +0.009
   ss MOS, bcs passives              +0.025      -0.005
   ================================  ==========  =========

   The first three rows come from ``signoff sim signoff/funtick.toml
   review_duty --corner CORNER --at low_range=R`` and the others from the
   same bench in ``tools/crossings.toml``.

   The nulls at tt moved from 1983.30 to 1984.83 kHz (+0.077 %) in the high
   range and from 248.091 to 248.359 kHz (+0.108 %) in the low range, and
   the null ratio from 7.9942 to 7.9918 (``signoff sim
   signoff/funtick_core.toml core_null --corner tt``, on the drawing before
   and after). The same three couplings removed from the earlier
   extraction gave 1985.04 and 248.334 kHz, and share_b to vc removed gave
   1983.28 and 248.089 kHz (copies of that run's deck), so the move is the
   offset that those couplings put on the held difference at the bench's
   own duty. At slow_cold the nulls are 1621.03 and 202.797 kHz (ratio
   7.9934) and at fast_hot 2467.28 and 308.725 kHz (ratio 7.9918), against
   1619.82, 202.566, 2464.95 and 308.402 kHz in the clean-clone run of the
   earlier drawing (``signoff run signoff/funtick_core.toml -j 2``), so
   every null rose by 0.07 to 0.11 %.

Leakage bench on the extracted core.
   The leakage bench's operating point fails to converge in the low range
   on the extracted core at tt (the DC sweep of vc stops at 0.2875 V in
   emirror_c), where the schematic converged. The high range gives a total
   of -0.171 % over every held node at tt, most of it the -573 pA into vctl.
   The stop was in a transient op that ngspice fell back on, and emirror_c
   was only the first equation it named. With the settings of the entry on
   the bench's operating points, leakage_vc lies between +8.3e-6 % (slow_cold,
   high range) and +0.0054 % (fast_hot, low range) at the three corners
   (``signoff sim signoff/funtick.toml leakage -j 2``), and within ±0.004 %
   at the crossings. The vctl figure is the OTA's balance current rather
   than leakage. It is -1087 pA at slow_cold in the high range, where
   ota_range prints -1.11 nA of balance current, and brings total_pct to
   -0.184 % there.

The step bench was never run whole before.
   The first whole run (step at tt, high range, 51 CPU minutes, outside CI)
   showed three faults of the bench. The deck lost the calibrated amplitude,
   a vector of the calibration run's plot, when it echoed it after the
   stepped run, so the run ended in an ngspice error after its waveform was
   written; it is now kept as text. The 0.45 V base of the 10 MOhm
   injection into ictl drives current into the ring's control node from the
   start, so the loop began at 3007 kHz and had only come to 1900 kHz (the
   lock is at 1980 kHz) when the step came at 32 us. The calibration,
   linear from a 0.1 V step, gave a step that moved the copy by 5.46 %,
   outside the 5.0 ± 0.25 % that the post script accepts. The base must sit
   at ictl's own voltage at lock and the step must come after lock. With
   the base at the lock voltage of each corner, the step after 64 cycles
   and a 25 mV calibration, the run at tt in the high range gave a step of
   5.07 %, 50 cycles to return within 0.2 % and an opposite excursion of
   17.8 % (``signoff sim build/long.toml step --corner tt --at
   low_range=0``, 56 CPU minutes, outside CI), and in the low range a step
   of 5.01 %, 30 cycles and no opposite excursion.

Drift runs do not lock from the corner's near-lock state.
   The drift bench started each point from the near-lock state of the corner
   whose supply it shares (``bench/lock_point.inc``), but V_R moves from
   about 0.24 V at -40 C to 0.36 V at 85 C, and at -40 C and 85 C the VCO's
   frequency at that control voltage is far from lock. None of the eight
   points at tt had locked within 60 us (high range) and 250 us (low range)
   (``signoff sim build/long.toml drift --corner tt``, outside CI): the last
   two windows still differed by 0.3 to 2.7 %. The references at ss and ff
   also started from tt's state, which is not their own.
   Each run, point and reference, now finds its own state in the deck
   (``bench/drift_point.inc``). V_R is the mean of vr over the last
   microsecond of the search's first trial, which runs the loop for 4 us in
   the high range and 24 us in the low range. The expected lock frequency is 1/(k·N·R·C), where R and C are
   a copy of R_REF at 1.2 uA and one slice capacitor at the run's
   temperature, N is the number of slices, and k (1.0102 high range, 1.0090
   low range) is the ratio of 1/(N·R·C) to the locked frequency of the
   extracted core at tt, 27 C and 1.2 V (1979.54 kHz and 247.738 kHz in the
   README's sign-off run). A free-running copy of the VCO, with its own phase
   generator and pin load, is brought to that frequency by a secant search
   on its control source to within 0.2 %. The found V_R and vctl replace
   v_lock and vctl_lock through alterparam and reset, and the copy is
   unpowered for the measured run, in which no bench source touches the
   loop. At tt, -40 C and 1.32 V the search gave V_R = 0.258 V and
   vctl = 0.5711 V in five trials, against 0.361 V and 0.601 V from the old
   presets, and the reference search gave 0.2935 V and 0.5262 V for a target
   of 1979.92 kHz. Both high-range runs at -40 C then locked, with the last
   two 16-cycle windows within 0.007 % (1.32 V) and 0.017 % (1.08 V), and the
   reference within 0.001 %. Each run starts about 1 % above its target and
   settles within some 60 cycles. The figures are in the table below (tt,
   ``signoff sim build/long.toml drift --corner tt --at temp=-40 --at
   vdd=1.32 --at low_range=0``, and likewise for 1.08 V, outside CI, 58 and
   68 CPU minutes). The 85 C points, the low range, slow_cold and fast_hot
   have not been run with the new presets.

   .. list-table::
      :header-rows: 1

      * - Point (high range, tt)
        - Locked frequency (kHz)
        - Drift (%)
        - Locked
      * - 27 C, 1.2 V (reference)
        - 1979.65
        -
        - yes
      * - -40 C, 1.32 V
        - 1974.35
        - -0.268
        - yes
      * - -40 C, 1.08 V
        - 1973.66
        - -0.304
        - yes

   The reference's search started from the state that the point had found,
   so the two runs read the reference's V_R 0.4 % apart after 4 us
   (0.2935 V and 0.2924 V). Their references still locked within 0.001 % of
   each other (1979.65 kHz and 1979.67 kHz). V_R is not settled after 4 us:
   a short test copy of the present deck at tt, 27 C and 1.2 V read 0.2995 V
   from the 0.3 V start, against 0.2935 V from 0.258 V, so the preset can
   miss V_R by about 2 %, which the loop absorbed in these runs. The
   reference now starts from the same state in every run. That change, and
   a step of 20 mV when two trials are too slow to measure, came after these
   runs and have not been run whole.

The whole circuit has no operating point.
   An ``op`` of the drift deck at tt, 85 C and 1.32 V failed through
   dynamic gmin stepping, true gmin stepping and source stepping, and the
   transient op that followed stopped with "timestep too small" with NaN on
   every node of the bias. The transient's own operating point converges
   only because the near-lock initial conditions hold the loop's nodes. The
   drift bench therefore reads V_R from a short transient and takes its
   operating points with both oscillators unpowered. The cause of the
   failure was not traced.

An unpowered loop stopped the copy's trials at -40 C.
   To save time the drift bench first ran the VCO copy's trials with the
   loop's supply at 0 V. With the initial conditions still holding vc, vr,
   the holds and vctl at 0.26 V to 0.57 V on an unpowered core, the
   transient op failed with "timestep too small" at tt, -40 C and 1.32 V,
   and every later trial of the search was lost. The loop now stays powered
   beside the copy in every trial.

Closed-loop drift runs too long for CI.
   The closed-loop drift deck needs about an hour of CPU a run, for its
   searches on the VCO copy and some 90 cycles of lock, so CI cut every drift
   run at 12 s and drift_high and drift_low were judged at no corner. That
   deck is kept as ``bench/drift_loop.sp`` (``make drift_loop``, outside CI),
   and the entries above on the drift bench refer to it. Drift now comes from
   the null of the open frequency detector (``bench/detector.inc``,
   ``bench/null_search.inc``), found at the point and at 1.2 V and 27 C in the
   same deck. At tt the closed-loop runs above gave -0.268 % (-40 C, 1.32 V)
   and -0.304 % (-40 C, 1.08 V) on the core before its lift node and shielded
   routing, where the null gives -0.235 % and -0.288 % on the present core.
   The 24 runs of ``signoff sim signoff/funtick.toml drift -j 2`` took
   1875 CPU s (57 to 84 s a run in the high range, 72 to 119 s in the low
   range), and every figure lies between -0.43 % and -0.01 %:

   ============================  ========  =========  ========  =========
   Corner, point                 High (%)  Ref (kHz)  Low (%)   Ref (kHz)
   ============================  ========  =========  ========  =========
   tt, -40 C, 1.08 V             -0.288    1981.14    -0.260    247.767
   tt, -40 C, 1.32 V             -0.235               -0.211
   tt, 85 C, 1.08 V              -0.192               -0.164
   tt, 85 C, 1.32 V              -0.146               -0.116
   slow_cold, -40 C, 1.08 V      -0.427    1624.40    -0.393    203.170
   slow_cold, -40 C, 1.32 V      -0.380               -0.352
   slow_cold, 85 C, 1.08 V       -0.084               -0.061
   slow_cold, 85 C, 1.32 V       -0.034               -0.009
   fast_hot, -40 C, 1.08 V       -0.117    2469.88    -0.098    308.835
   fast_hot, -40 C, 1.32 V       -0.047               -0.022
   fast_hot, 85 C, 1.08 V        -0.341               -0.343
   fast_hot, 85 C, 1.32 V        -0.291               -0.276
   ============================  ========  =========  ========  =========

   The null bench at each corner's own supply and temperature (``signoff sim
   signoff/funtick.toml null --corner CORNER``, 65 to 91 CPU s a run) lies
   within 0.025 % of the closed-loop lock of the clean-clone CI run:

   ==========  ===========  ===========  ==========  ===========  ==========
   Corner      Null, high   Lock, high   Difference  Null, low    Lock, low
   ==========  ===========  ===========  ==========  ===========  ==========
   tt          1981.14      1981.06      +0.004 %    247.767      247.732
   slow_cold   1617.46      1617.32      +0.009 %    202.372      202.334
   fast_hot    2462.69      2462.45      +0.010 %    307.982      307.914
   ==========  ===========  ===========  ==========  ===========  ==========

   In the low range the differences are +0.014 %, +0.019 % and +0.022 %.
   With trtol 7 in place of 1 the null at tt moved by +0.0015 % (high
   range) and +0.0004 % (low range), and with reltol 1e-3 as well by
   +0.0066 % and -0.0012 %, while the run took 51 and 42 CPU s against 65 s
   (test copies of the null bench with those options, ``signoff sim`` at tt).
   The old core_null, with bench pulses and hold2_c against hold2_r as its
   null, lay 0.18 to 0.22 % above the lock, most of it the OTA's balance
   current (-614 pA at tt in the high range, ``leakage`` bench), which the
   OTA's output current now includes.

The frequency detector has no operating point of its own.
   An ``op`` of the bias, the extracted core and the phase generator at tt,
   with the phases static in reset, failed through gmin and source stepping,
   and the transient fallback ended with NaN on every node. The core with
   ideal bias currents converged only through the transient fallback, with vc
   at 1.098 V, and the bias alone converged at once (test decks at tt, not
   kept). vc, with share open, and the four hold nodes are held only by off
   switches at dc, and vc is driven by the branch mirror's current; the
   failure was not traced to a device. With initial conditions on vc and the holds
   (mid-reset, transfer closed) the transient's operating point converges
   through dynamic gmin stepping at every corner, so the null bench takes
   every reading from transients, and reads the slice capacitor from a copy
   on a voltage ramp rather than from an ac analysis.

The OTA's current lags its inputs by about ten cycles.
   A 40-cycle run of the detector at tt from vc and the holds at 0.295 V
   (high range, 1981.06 kHz, a test deck not kept) left the OTA's cycle-averaged current at
   -1.68 nA after 39 cycles, with hold2_c 0.046 mV below hold2_r, where the
   OTA's dc transfer gives about -0.68 nA. The current peaked at -10.3 nA
   after eleven cycles while the held difference had fallen from -8.4 mV to
   -4.5 mV. The OTA's mirrors carry tens of nanoamperes and settle over
   microseconds, so a current read while the holds still move is the
   history of the inputs. Each trial therefore starts from the fixed point of
   vc and the holds, where the operating point puts the OTA at its dc state
   for those inputs, and the current of the second cycle is taken, within
   0.022 nA (0.004 % of F) of its value after 16 cycles at tt (a test deck
   that ran on from the second trial).

Aitken's and Shanks' extrapolation of the held voltages.
   vc decays by 0.915 a cycle in the high range and 0.595 in the low range,
   and the holds carry a second part that decays by about 0.33 a cycle,
   because hold2 shares with hold1 and the OTA's input gates. Aitken's
   extrapolation of three samples of vc, which assumes one pole, missed the
   fixed point by 0.14 mV at tt (0.05 % of F). Shanks' transform of five
   samples removes both poles but amplifies the simulator's noise: two runs
   of the same netlist, whose samples agreed within 0.2 uV, gave fixed
   points of hold2_c 86 uV apart (0.029 % of F), one in each configuration.
   The poles are fixed instead (``bench/detector.inc``), because each is a
   ratio of capacitors or of R_REF·C_R to the period and so the same at every
   corner. For vc and hold2_c they are 0.915 (high range) or 0.595 (low
   range) and 0.33, and for hold2_r, which follows v_r's own pole, 0.76 or
   0.35 and 0.25 or 0.05. They were fitted to eleven samples of ten-cycle
   runs at tt and fast_hot in both ranges (test decks, not kept), and with
   them the first three samples of those runs give the fixed points within
   28 uV of the fits (0.008 % of F). The two configurations' nulls at tt now agree within
   0.0015 % (1981.14 and 1981.17 kHz).

The null follows vctl through the OTA's finite gain.
   With vctl held at 0.40, 0.55 and 0.75 V (``signoff sim
   signoff/funtick.toml null --corner tt,slow_cold,fast_hot --at
   vctl_hold=0.4,0.55,0.75 -j 2``) the null moves by:

   ==========  ==================  =================
   Corner      High, 0.40-0.75 V   Low, 0.40-0.75 V
   ==========  ==================  =================
   tt          -0.042 %            -0.048 %
   slow_cold   -0.029 %            -0.037 %
   fast_hot    -0.067 %            -0.118 %
   ==========  ==================  =================

   It is the OTA's output conductance over its transconductance, a gain of
   about 58 dB at fast_hot in the low range. The lock voltages span 0.516 to
   0.601 V at the three corners (``bench/lock_point.inc``). On the fast
   process, where the slope is steepest, ``vco_tune`` at the drift points
   (``signoff sim signoff/funtick.toml vco_tune --corner fast_hot --at
   temp=-40,85 --at vdd=1.08,1.32 --at low_range=0 --at f_target=2465000``,
   and at 27 C and 1.2 V) puts the lock between about 0.47 and 0.60 V in
   the high range, and the same bench with ``--at low_range=1 --at
   f_target=308500`` between about 0.47 and 0.58 V in the low range. Each
   value is the bench's interpolation in log f, moved by the local tuning
   gain to the target. The low-range point at 85 C and 1.32 V, which is the
   fast_hot corner, stopped in its point at vctl = 0 V as listed in
   ``signoff/pending``, and was read from its later points. Over those spans the null moves by 0.025 %
   in the high range and 0.037 % in the low range. vctl is therefore held at
   0.55 V in every run, and the finite gain's share of each drift figure,
   which the closed loop has, is left out: at most 0.025 % at any point
   against its reference on the fast process. The lock voltages of the
   slow and typical processes were not mapped, where the null moves by at
   most 0.048 % over the whole of 0.40 to 0.75 V.

The integrator's bench stops in the kit flip-flop.
   The soc_start bench feeds the IP from a 10 ohm regulator output, ties
   enable and low_range through kit tie cells and buffers, and loads clk with
   a kit flip-flop (sg13g2_dfrbp_1) wired as a divider. At tt it stopped
   with "timestep too small" at 15.5 us with a largest step of 5 ns and at
   20.6 us with 1 ns. In both the first iterate above 10 V was inside the
   flip-flop (xdivider), whose master and slave latches flip within one step:
   its internal nodes went to -8 V in the fourth iteration of a 1 ns step and
   the supply node followed to 126 V before the evaluations returned NaN.
   The 100 pF decoupling that the regulator needs as its output capacitor
   moved the stop to 75.8 us (soc_start at tt). With the core's lift node
   and the assist at vctl, and the trapezoidal rule at 2 ns, the whole tt
   run stopped at 12.52 us, just after the regulator's ramp, with "trouble
   with node vdd" (``signoff sim build/long.toml soc_start --corner tt``).

   A copy of the kit's PSP library that reports every evaluation with a
   terminal outside ±1.5 V or a residual that is not finite showed where
   that stop starts. In a 0.65 ns step across a rising clk edge the first
   Newton iterate put clk at 1.95 V with vdd at 1.20 V, the flip-flop's
   clkneg at -1.62 V, and the next iterations drove its latch nodes to
   200 V and then to NaN, which every shorter retry inherits. Three earlier
   edges sent iterates in the flip-flop and the phase generator to 10 to
   36 V, and those steps recovered. Removing the VCO's and the bias's stack
   nodes moved the stop to 16.73 us at a later edge, and a weaker clk driver
   left it at 12.52 us (the recorded attempts for startup_integrated). The
   row stays open.

The low-range start-up's reference run did not lock.
   startup_low took its final frequency from a second run that started near
   lock through bench switches (closed for the first microsecond). On the
   present core at tt that run started at 1.8 MHz in the low range and was
   still at 0.83 MHz after 300 us, while the run from rest locked at
   247.71 kHz (``signoff sim build/long.toml startup_low --corner tt``,
   outside CI). Why the preset left the loop so far above lock was not
   found. The run from rest lasts 850 us, so its own last 64 cycles give
   the final frequency, as in the high range, and the preset run and its
   switches are gone.

Start-up runs stopped by a lock check at one pause.
   The start-up benches now run in segments and stop once their last two
   windows of 16 cycles agree within 0.1 %, so that a run ends when its
   figure is decided. In the enable case at tt the loop still rings by
   about ±0.25 % with a period near 30 us when the windows first come
   close: their difference went from +0.224 % at 76.6 us to -0.146 % at
   78.6 us while the window means spanned 1972.5 to 1982.5 kHz
   (``signoff sim signoff/funtick.toml startup --corner tt``, the deck's
   printed tail_first, tail_middle and tail_last). A pause that falls where
   the ring turns would pass the check, and the final frequency could then
   be 0.25 % off. The check must now hold at two pauses in a row, 2 us
   apart in the high range and 16 us in the low range (about 4 cycles in
   both), which costs one segment more.

The disabled circuit has no operating point at slow_cold.
   The enable case of the start-up bench computed an operating point with
   the supply up and enable low. At slow_cold that operating point failed
   in gmin stepping, source stepping and the transient fallback (the first
   whole run of the present core, outside CI), and a test copy of the
   core before the lift node failed the same way, so the cause is the
   disabled state and not the change. Alone, the core and the VCO each
   converged only through the transient fallback, and the bias and the
   phase generator directly. With every current source off, nodes between
   off devices carry almost no current at -40 C, which leaves Newton's
   matrix nearly singular. The enable case then started from rest, with
   the supply ramped under enable low and enable rising at 30 us.

   Test copies of the whole circuit's disabled operating point at slow_cold
   (``op`` alone, not kept) traced the nodes. With the VCO taken out the
   operating point converged through gmin stepping. While disabled, the
   VCO's starved stages drive nothing, so ring1 to ring4 and every stage's
   starving nodes (sp0 to sp4, sn0 to sn4) float between off devices. A
   1 GΩ tie to vss on the ring outputs, or on the starving nodes alone, made
   the operating point converge at reltol 1e-3, and the NMOS starving nodes
   sn0, sn2 and sn4 were the ones that mattered. Seven minimum clamps (every
   sn node to vss, sp0 and sp2 to vdd) rest the ring at alternate rails
   and converge at reltol 1e-3 without moving the tuning curve (vco_tune on
   a test copy of the VCO, fast_hot, high range: floor 0.2064 against
   0.2057, 95 and 89 CPU s). Four clamps on ring1 to ring4 instead lowered
   every tuning point by 1.55 %, because their junctions load the ring
   (floor 0.2025). At the whole-circuit reltol of 1e-4 the operating point
   still failed until the phase
   generator's stack nodes were tied as well (clkb_x and rsbb_x between
   two off NMOS, sh_x, tk_x and shbb_x between two off PMOS, and the delay
   nodes), and no smaller group of them was enough. The VCO's reference
   stack as one device did not help either. Clamping some twenty nodes for
   the sake of one operating point was not done, and the cells are
   unchanged. The enable case now ramps the supply in 1 us with enable
   low, and enable rises at 2 us, which leaves 2 us of the run before the
   figure's start instead of 30 us. The time is counted from enable rising.

Layout
------

Wire estimates in the core netlists.
   LVS of the drawn core refused its schematic, because the wire estimates in
   funtick_core, slice and sample_hold are ideal capacitors that no layout
   can match (``signoff run signoff/funtick_core.toml --only lvs``). They were
   removed, since the extracted core carries its own wiring. Schematic runs
   of the whole circuit lose 10 fF on each plate, 5 fF on each hold node and
   10 to 20 fF on vc, vr and vctl.

Gate contact bar against the diffusion pads of narrow devices.
   On the 0.15 um wide devices the poly head ends 0.105 um above the
   diffusion, and the first gate bar, 0.31 um high, came within 0.165 um of
   the source and drain pads (M1.b, ``--only drc``). The bar now covers only
   its contacts, 0.2 um high, which leaves 0.24 um.

Landing pads under the Metal1 area rule.
   Pads of 0.29 by 0.31 um (0.0899 um²) on lone gate contacts broke M1.d
   (0.09 um²). Every landing pad is now 0.30 by 0.31 um.

Plate coupling between neighbouring slices.
   In the first array the TopMetal1 plates of neighbouring units faced each
   other 2.1 um apart, 2.4 fF to each side (``signoff extract
   signoff/funtick_core.toml funtick_core``). In the high range that coupling
   adds to slice 0, whose neighbours' plates are held at vss, but in the low
   range the plates move together and it drops out, so the high range's C_SW
   was 3 fF larger than the low range's mean slice (0.13 % of the ratio).
   The null ratio at fast_hot was 7.960 (core_null). Every unit of the array
   now has a vss TopMetal1 strip between it and its neighbour, tied to the
   joined bottom plates, which leaves 0.002 fF between plates, and the null
   ratio at fast_hot rose to 7.970.

Null ratio moving between runs.
   At tt the null ratio of the core_null bench came out 7.9991, 7.9949 and
   8.0068 at reltol 1e-4 on three versions of the drawing whose plates
   differed by under 2 fF. A copy of the deck at reltol 1e-5 (not kept) gave
   7.9995 with 80 high-range cycles and 7.9931 with 120 or 160, so the high
   range had not settled at tt within 80 cycles (40 us), and reltol 1e-4 added
   about 0.1 % of its own. The deck now runs at reltol 1e-5 with 160
   high-range cycles and 30 low-range cycles. ``signoff run
   signoff/funtick_core.toml -j 2`` gives 7.9931 at tt, 7.9973 at slow_cold
   and 7.9657 at fast_hot. core_null has since become the null bench (see
   the entry on closed-loop drift runs), which gives 7.9961, 7.9927 and
   7.9962 (``signoff sim signoff/funtick_core.toml core_null --corner
   CORNER``).

Landings of one net a pad's width apart.
   With the branch mirror built of 8 um units, a dummy's gate drop from the
   mirror row and a well tie's drop from the OTA row, both vdd, landed on the
   same channel track 0.45 um apart. The router joins two landings of a net
   only when they are closer than that, so the two 0.3 um pads stood 0.15 um
   apart and broke M2.b (``signoff run signoff/funtick_core.toml --only
   drc``). Landings of one net within 0.6 um are now bridged.
