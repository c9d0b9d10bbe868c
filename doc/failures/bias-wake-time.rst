Wake-up took 204 ns
===================

Seen in the wake bench at tt (schematic): t_ns is 204 against the specification's 100 ns.
This is not fixed.

Cause. The delay is a chain of slow steps, each measured in a scratch transient of the same
bench at tt, with times from the fall of PWDN:

* PWDN reaches the cell through 1 kOhm and drives the 3000u header gate directly, so the core
  only starts after about 15 ns, and PG is within 5 mV of its final value at 53 ns.
* NB and PG2 wait for the 60 uA NMOS line to charge about 450 um2 of gate, so PG2 is within
  5 mV at 63 ns.
* VB1 is charged through REFB (10 pF) and a 600 uA pull-up into 30 pF, and is within 1 mV at
  123 ns.
* The VCCR pass gate (4000u/0.45u) is slewed by the 60 uA tail of the error pair, so VCCR
  only starts to rise near 100 ns, overshoots to 1.27 V and is within 2 mV at 208 ns.

Next step. Every one of these has to shrink together. A buffered power-down drive, short NMOS
lines and shunt regulators with a wake-up boost on both rails brought t_ns to 111 to 166 ns
over the corners in scratch runs, but that version broke the start-up and noise rows and is
not in the cell. Its limits were the settling of the REFB filter (which fixes the VB1 noise
budget and the wake time against each other), a slow offset trim that the boost overshoot
winds up, and operating points that stopped converging at ss_cold after small changes.
