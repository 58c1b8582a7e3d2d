* whole-circuit accuracy
* the kit's PSP models have no Newton limiting, so a step taken from a flat
* part of the cycle straight across a clock edge can send the iterates to
* kilovolts and the device evaluations to NaN; a largest step of 1 ns keeps
* every edge within a few Newton iterations of the last solution
.option method=gear reltol=1e-4 trtol=1
.csparam edge_step=1n
