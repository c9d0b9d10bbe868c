VCCR regulator had a stable state at 0 V
========================================

Found in the plan before design. Raising VCCR by 1 mV raises X1 by 1 mV, and stage A (gain
2.7) moves X2 by -1.7 mV, so stage B's emitter drop falls as VCCR rises. A regulator that
holds that drop must lower VCCR when the drop is too small. After power-down VCCR is 0 V,
stage B is off and its drop is zero, so such a loop keeps VCCR at 0 V.

Fix. The drop no longer drives the pass device directly. A fast loop holds VCCR at REF, and
REF is a diode plus 80 uA in 3 kOhm plus a trim current that can only add. With no trim
current REF is 1.06 V at ss_cold and 1.1 V at tt, above the false solution, so every
wake-up starts on the intended side. The startup bench checks the stage currents against
the op after a 20 us ramp and after a power-down cycle.
