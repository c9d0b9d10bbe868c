The chain lost 1 dB below 10 MHz with ideal rails
=================================================

Seen in a copy of the ac deck at tt, dark, on the schematic, with VB1, VCCR and VCCS each
tied to VSS through 1 F so that no rail impedance shapes the response: the response sat
1.01 dB below the midband from 100 kHz to 3 MHz, 0.70 dB at 10 MHz, 0.20 dB at 30 MHz and
within 0.04 dB from 100 MHz up.

Cause. HBT self-heating. Probing every collector node showed the loss spread over the
stages, in each case between 1 MHz and 300 MHz:

.. list-table::
   :header-rows: 1

   * - Stage
     - Gain change
   * - input stage (IN to X1)
     - -0.33 dB
   * - stage A (X1 to X2)
     - -0.27 dB
   * - stage B (X2 to X3)
     - -0.30 dB
   * - follower (X3 to OUT)
     - -0.09 dB

Each common-emitter stage runs at a Vce of 0.8 to 0.9 V against a load drop of 0.25 to
0.28 V, so its dissipation follows its signal current and its Vbe follows its
dissipation with a thermal time constant near 10 MHz. The kit's resistors carry no
self-heating in the model, so the emitter resistors do not share the effect.

Not fixed. The loss falls with the ratio of each stage's emitter drop to its Vbe shift,
so a larger emitter drop, or more instances at a lower current density each, reduces it.
The real rails add their own shelf on top (1.61 dB above the midband at 1 MHz at tt in the
same copy with the real bias), so flat_db is set by the rails for now.
