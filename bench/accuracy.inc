* whole-circuit accuracy
* the kit's PSP models have no Newton limiting, so a step taken from a flat
* part of the cycle straight across a clock edge can send the iterates to
* kilovolts and the device evaluations to NaN; the largest step is held to
* 2 ns in the high range and 8 ns in the low range, where 16 ns stopped
* twice at tt (lock and step), and the trapezoidal rule keeps the edges as close to
* a 0.5 ns gear reference as gear at 1 ns did, with 30 % fewer iterations
.option method=trap reltol=1e-4 trtol=1
.csparam edge_step=2n edge_step_low=8n
