VCCS precharge too low at ss_cold
=================================

This is a record of the version 3 attempt, which did not reach a working cell and is
not in ``cells/bias.sp``; the cell there is still version 2 (``doc/bias.rst``).

Version 3 keeps VCCS below 1.3 V until QB conducts, so that QB's Vce stays inside the
limit of the specification while it is off. Seen in scratch wake transients at ss_cold
(schematic):

* A PMOS diode and a PMOS switch in series from VCC carried only 0.4 mA, because at ss_cold
  two hv PMOS thresholds do not fit in 1.425 V, and VCCS stayed at 0.06 V.
* A PMOS switch from VCCR needs the VCCR shunt to carry QB's current as well, and it broke
  the operating point's convergence (``bias-v3-convergence.rst``).
* An NMOS follower with its gate at VCC gives 0.57 V with QB at 2.5 mA. X3 is then 0.37 V
  against X2 at 0.90 V, so QB saturates. The alive comparator then reads a SENSE that
  does not measure QB's current, and the fast trim acquires the wrong state.

The follower was in the version 3 cell. Not fixed. A current-limited feed from PGF with a clamp near
1.2 V, removed at REL, would keep QB active at every corner.
