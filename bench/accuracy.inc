* whole-circuit accuracy
* the kit's PSP models have no Newton limiting, so a step taken from a flat part of the cycle
* across a clock edge sends the phase generator's iterates to tens of volts, and one that reaches
* kilovolts ends the run in NaN; the largest step is 2 ns in both ranges, with which the worst
* iterate over 150 us of the low-range lock run at tt stayed at 29 V, against 95 V at 4 ns and a
* stop at 42.3 us at 8 ns (the high range reaches 56 V in 25 us at 2 ns)
* trtol 7 was chosen by its edge error against a gear reference at reltol 1e-5 and 0.5 ns:
* 0.019 % rms period by period and 0.001 % on the mean of 16 periods, at 0.69 of the
* cost of trtol 1; reltol 3e-4 gave 0.041 % and reltol 1e-3 0.16 %
.option method=trap reltol=1e-4 trtol=7
.csparam edge_step=2n
