Held trim stepped when its amplifier was reconnected
====================================================

Seen in scratch copies of the wake bench at ss_cold (schematic) with the replica version of
the cell: wake_live reached 1.76 to 1.91% against the specification's 2%, while tt, ss_hot and
ff_hot stayed below 0.93%. This is not fixed.

Cause. While ENL is low the trim amplifier is cut off from C_T and its output rails (1.03 V
against 0.58 V on TRIM). When ENL closes the gate, that output node's own charge moves the
held trim by 1.3 mV, which moves REF and VCCR by about 1 mV, and stage B's current by up to 2%.
The trim loop then takes microseconds to remove it.

Attempts. Switching the trim tail off until ENL left the output floating at 0.24 V and made
it worse (2.71%). Tying the output to VTH while it is cut off failed because the tie could not
hold the amplifier's output (2.25% and 3.67%). A 40 pF C_T with five times the amplifier gm
cut the step but raised t_ns at ss_cold to 136 ns. The same charge step in the VCCR
amplifier limited t_ns at tt to 91.6 ns until 10 pF on the pass gate brought it to 52 ns
(see ``bias-wake-time.rst``).
