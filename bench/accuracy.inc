* whole-circuit accuracy
* the kit's PSP models have no Newton limiting, so a step taken from a flat
* part of the cycle straight across a clock edge can send the iterates to
* kilovolts and the device evaluations to NaN; a largest step of 1 ns keeps
* every edge within a few Newton iterations of the last solution; the low
* range's edges come eight times more slowly, so its largest step is 8 ns, the
* same 1/500 of the nominal period
.option method=gear reltol=1e-4 trtol=1
.csparam edge_step=1n edge_step_low=8n
