* whole-circuit accuracy
* the kit's PSP models have no Newton limiting, so a step taken from a flat
* part of the cycle straight across a clock edge can send the iterates to
* kilovolts and the device evaluations to NaN; the largest step is held to
* 1/250 of the nominal period in each range (2 ns high, 16 ns low), and the
* trapezoidal rule keeps the edges as close to a 0.5 ns gear reference as
* gear at 1 ns did, with 30 % fewer Newton iterations
.option method=trap reltol=1e-4 trtol=1
.csparam edge_step=2n edge_step_low=16n
