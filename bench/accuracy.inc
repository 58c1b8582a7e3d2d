* whole-circuit accuracy
* the kit's PSP models have no Newton limiting, so a step taken from a flat
* part of the cycle straight across a clock edge can send the iterates to
* kilovolts and the device evaluations to NaN; the largest step is held to
* 2 ns in the high range and 8 ns in the low range, where 16 ns stopped
* twice at tt (lock and step)
* trtol 7 was chosen by its edge error against a gear reference at reltol 1e-5 and 0.5 ns:
* 0.019 % rms period by period and 0.001 % on the mean of 16 periods, at 0.69 of the
* cost of trtol 1; reltol 3e-4 gave 0.041 % and reltol 1e-3 0.16 %
.option method=trap reltol=1e-4 trtol=7
.csparam edge_step=2n edge_step_low=8n
