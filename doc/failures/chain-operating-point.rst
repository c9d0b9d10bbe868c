Operating point lost at some corners and photocurrents
======================================================

Seen during the chain resize, in copies of the ac deck that run an operating point at 0,
60 and 110 uA one after the other (schematic): the operating point failed at ss_hot dark
with one set of coils, and at ff_hot dark and at 60 uA with another, each time through
gmin and source stepping into a transient operating point that also failed. ngspice named
the bias core's Q1, and once a singular matrix at the middle node of a three-strip DREF
resistor.

Cause. Not settled. The chain's DC levels were the same in the runs that passed, so the
bias operating point, with self-heating in its HBTs, is the likely weak spot.

Fix. DREF went back to a single rppd strip. The ac bench itself, with one operating point
a run, then converged at all four corners and in every mismatch sample, but the three-level
copies still failed at ff_hot at 60 uA. The three-light ac and noise benches should be
checked for this at every corner.
