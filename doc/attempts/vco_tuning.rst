vco_floor, vco_cover_low, vco_cover_high and vco_gain
=====================================================

The four rows are met in the high range at tt, slow_cold and fast_hot, and
in the low range at tt (``signoff sim signoff/funtick.toml vco_tune``). In
the low range at fast_hot the tuning run stops in ngspice with "timestep too
small" about 21 us into its first point (vctl at 0 V), so no figure is
measured there. The low range at slow_cold was not run with the present VCO.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at fast_hot, low range
   * - 1
     - first cut
     - stops in ngspice
   * - 2
     - floor sink as two 0.15/10 um units, output mirror 1.6 um
     - stops at 21.06 us, node named enable
   * - 3
     - the run of attempt 2 from 20.9 to 21.2 us with a largest step of
       0.05 ns, every VCO node recorded
     - no stop, every node within the rails, so the step size hides the
       cause rather than showing it
