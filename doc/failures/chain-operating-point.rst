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

Seen again in the second coil fit, in copies of the ac deck at ff_hot with single coils
scaled by 0.8 or 1.25 (schematic): the dark operating point ran for more than 150 s without
an answer, although the coils change only a few tenths of an ohm of series resistance and
no DC level by more than a millivolt. The same copies converged in about 1 s once every
node was given a ``.nodeset`` from a converged run, and the fit was done that way. The ac
bench with the fitted coils converged at all three lights at ff_hot
(``signoff sim signoff/chapip.toml ac --corner ff_hot --samples 0 --schematic``), where
with the previous coils it had failed at 60 uA. The operating point at ff_hot is therefore
still fragile, and a change anywhere in the chain or the bias can lose it again.
