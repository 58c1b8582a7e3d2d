startup_integrated
==================

The integrator's start-up bench (soc_start) feeds the oscillator through a
10 Ω regulator output with 100 pF of decoupling, ties enable and low_range
through kit tie cells and buffers, and clocks a kit flip-flop
(sg13g2_dfrbp_1, wired as a divider) from clk. At tt it stops with
"timestep too small" at node vdd before the loop locks, so the row has no
figure. Each attempt was run with ``signoff sim signoff/funtick.toml
soc_start --corner tt`` or on a test copy of that deck that differs only in
the named change, and each stop was followed with a copy of the kit's PSP
library that reports every evaluation whose terminal voltages leave ±1.5 V or
whose residuals are not finite (a wrapper around the kit's psp103.osdi, built
in build/ for the search and not kept).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt
   * - 1
     - none, the present core (47 CPU s)
     - stops at 12.52 us. The first iterates outside the rails come in the
       step that crosses a rising clk edge (0.65 ns long, after steps
       already cut from 2 ns). The first Newton iterate puts clk at 1.95 V
       with vdd at 1.20 V, the flip-flop's clkneg at -1.62 V, and the
       iterations that follow take the flip-flop's latch nodes to 200 V
       and then to NaN. Every shorter retry starts from that iterate, so
       the step falls to 2.5e-21 s. Three earlier rising edges (10.10,
       11.36 and 12.04 us) sent iterates in the flip-flop and the phase
       generator to 10 to 36 V, and those steps recovered.
   * - 2
     - the VCO's twenty-unit reference stack and the bias's sixteen-unit
       start-up stack as single devices, which removes the 34 nodes that
       only nanoamperes define (test copy, 75 CPU s)
     - stops at 16.73 us, in the same way at a later rising clk edge (clk
       at 1.60 V and clkneg at -2.52 V in the first iterate)
   * - 3
     - the clk driver (xb4p, xb4n) at 0.6/0.3 um instead of 2/1 um, for
       a smaller Newton step at the edge (test copy, 41 CPU s)
     - stops at 12.52 us at the same edge as attempt 1 (clk at 1.58 V in
       the first iterate)

The stop is numerical and starts at the flip-flop's clock input. The kit's
PSP models have no iterate limiting, and ngspice retries a failed step from
its last iterate, so one excursion that reaches NaN ends the run. A test
copy fed from the ideal source, without the regulator's resistance, ran
40 us at tt through 45 clk edges (329 CPU s), so the vdd node, an unknown
of the matrix behind the regulator's resistance, turns the excursions into
a stop.
None of the three changes moved the cause, and the row stays in
``signoff/pending``. No start-up figure was measured. The longest tt run
reached 16.73 us (attempt 2). The present core stops at 37.86 us at
slow_cold (node xdut.xbias.stack1, 193 CPU s), while the frequency was still
rising through 1588 kHz, and at 49.30 us at fast_hot (node vdd, 643 CPU s),
at 2521 kHz in the overshoot after its first pass through lock
(``signoff sim signoff/funtick.toml soc_start --corner CORNER``).
