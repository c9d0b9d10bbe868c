VB1 noise far above its budget
==============================

Seen in a scratch .noise run at tt with the whole chip: VB1 carries 27 nV/rtHz at 10 MHz,
8.4 nV/rtHz at 100 MHz and 2.2 nV/rtHz at 1 GHz, against 0.15 nV/rtHz above 50 MHz. This is
not fixed.

Cause. The 4.7 kOhm and 10 pF filter at REFB sits inside the replica loop, which crosses over
near 96 MHz, so the loop undoes the filter and the noise of the reference, the filter
resistor and the replica reaches VB1. The fast pair adds about 1.3 nV/rtHz of its own. A
later scratch .noise run at tt shows where the reference noise starts. PG2 itself carries
23 nV/rtHz at 1 MHz and 6.5 nV/rtHz at 100 MHz, and RB 24 nV/rtHz at 1 MHz. Every PG2 copy
carries the relative noise of the 20 uA core, and RB turns it into voltage over its emitter
network and the diode's own Vt, about 0.14 V together.

Next step. The replica correction should become a low-gm integrator like the VCCR trim, with
a crossover well below 1 MHz and its state held through power-down, and the filter should
sit outside every loop. A filter that removes the PG2 noise above 10 MHz settles in hundreds
of nanoseconds, so it has to hold its value through power-down to leave the wake-up time
alone. Even then the fast pair's own noise stays near 1 nV/rtHz up to a few hundred
megahertz, so the 0.15 nV/rtHz budget needs either a quieter output stage or a larger VB1
capacitor.

Later attempt. The replica version of VB1 (``bias-rail-impedance.rst``) has no loop, and its
feed gate is PG2 through 2 kOhm with 40 pF and the feed's own gate, so the PG2 noise is
filtered above about 1 MHz. The noise bench on a scratch copy of the project with that
version (schematic) gave 24.1 pA/rtHz at tt, 23.8 at ss_cold, 28.1 at ss_hot and 29.4 at
ff_hot, against 33.6 and 41.7 at tt and ss_hot with the cell. That version is not in the cell.
