Start-up row passed with a dead chip
====================================

Found in the plan before design. idd_ratio compares the supply current after the ramp with
that after a power-down cycle, and a chip whose bias never starts reads 1.00.

Fix. The startup bench first runs an op at the full supply and then the cold-start transient.
It prints live_err_pct, the largest error of the Q1, QA, QB and QF currents (from the
harness's emitter-resistor readings) against that op, 2 us after the ramp and 2 us after the
cycle, and it prints nothing and exits with an error when any stage carries less than 0.5 mA
at the op or a measurement is missing. The first runs showed why this matters: idd_ratio was
1.007 while QB carried 0.64 mA against 3.35 mA at the op (live_err_pct 81, scratch run at
tt).
