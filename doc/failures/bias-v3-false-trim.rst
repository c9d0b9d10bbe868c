Fast trim drove the wrong way
=============================

This is a record of the version 3 attempt, which did not reach a working cell and is
not in ``cells/bias.sp``; the cell there is still version 2 (``doc/bias.rst``).

Seen in a scratch wake transient at tt from the power-down operating point (schematic,
PWDN falling at 20 ns, 1 us): the chain came up with VCCR 1.20 V against 1.144 V at the
operating point, QA at 5.2 mA against 3.1 mA and QB at 0.51 mA against 3.24 mA. TRIM was
still moving away from its setting 1 us after the enable (0.60 V against 0.75 V), with SENSE
at 9 mV against DREF's 60 mV. OUT ended 93 mV from the live point.

Cause. The fast amplifier's PMOS pair drove TRIM from its drains, but with its inputs near
0 V its sources sit at about 0.9 V, so its drains could not rise above TRIM (0.6 to 0.75 V)
through the output switch. In a scratch run its source side delivered 49 uA and its sink side
69 uA with SENSE 39 mV below DREF, so every window drove TRIM down (more trim current, VCCR
higher, QB lower), the wrong way. SENSE then sat at the alive threshold, AL toggled, and each
new window pushed the trim further.

Fix. Both halves of the fast pair now turn down into NMOS diodes and the SENSE side comes back
through a PMOS mirror, so the output reaches TRIM over its whole range. The same scratch wake
at tt ends with Q1, QA, QB and QF at 4.90, 3.09, 3.24 and 5.61 mA and OUT at 0.190 V.

Still open. The operating point has QB at 2.98 mA with SENSE at 53.4 mV, and the window leaves
SENSE at about 62 mV, an offset of the two output mirrors, which the slow loop has not removed
1 us later (QB 8.8% high).
