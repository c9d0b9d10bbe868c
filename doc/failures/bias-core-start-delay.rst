Core took 450 ns to start after power-down
==========================================

Seen in a scratch wake-up transient at tt: after PWDN fell, the core's mirror line PG took
about 450 ns to come down, and VB1 and VCCR followed later still.

Cause. Every PMOS mirror of the cell hung on PG, about 5700 um of gate at l=1u, some 30 pF.
The start-up only raises the core to its own 20 uA or so, which slews that line at under
1 V/us.

Fix. PG drives only the core, the start-up sense, the NMOS line and two small mirrors, at
l=0.5u. A 300 uA copy (PG2) drives the large mirrors. The core is up 30 ns after PWDN falls
and PG2 60 ns after.
