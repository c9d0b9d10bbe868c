VB1 replica of eight Nx 1 instances lost the operating point at ff_hot
======================================================================

Seen in a copy of the ac deck at ff_hot, dark, on the schematic with the core wire
estimates, after the four Nx 2 instances of the VB1 replica (XQR1 to XQR4 in
``bias_vb1``) were replaced by eight Nx 1 instances to match Q1. ngspice reported that the
temperature limiting function received NaN, then dynamic gmin stepping, true gmin stepping
and source stepping failed, and the transient operating point ran for minutes without an
answer. The same deck with the four Nx 2 instances converged in under 5 s. Adding
``itl1=2000 itl6=2000``, or ``gminsteps=50 srcsteps=50``, did not help.

Cause. Not settled. The eight instances have the same emitter area and the same internal
emitter resistance (28.5 Ohm over eight against 14.3 Ohm over four), so the operating point
itself is unchanged. The NaN points at the self-heating network of an HBT during the
Newton iterations rather than at the circuit.

Not fixed. The replica stays on Nx 2 instances, now three of them to match Q1's six Nx 1.
Q1 and the replica match in area, but each instance draws its own area error, so the
replica's Vbe error is about 1.5 mV against Q1's 1.1 mV.
