Regulator cancelled low-frequency data
======================================

Found in the plan before design. The regulator held stage B's emitter drop, which carries
the signal, so within its loop bandwidth it cancelled the data (baseline wander).

Fix. VCCR is held by a fast voltage loop to REF, and the drop only trims REF through a
degenerated PMOS pair charging 8 pF. The trim loop crosses over at 70 kHz at tt and 30 to
100 kHz over the corners (stab bench, trim loop). To keep wake-up short, the trim state is
held on C_T through power-down by a transmission gate, and the trim amplifier is fed from
VCCR so that it can't wind up while the chain is still dead. It still winds up while the
chain comes up in a supply ramp (``bias-startup-settling.rst``).
