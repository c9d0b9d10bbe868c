QF above 1.3 V of Vce when lit, on ideal rails
==============================================

Seen in the op bench at tt with vdd set to 1.575 V, while the bias was still an ideal-source
stand-in: with 110 uA of average photocurrent QF's Vce reached 1.311 V against the 1.3 V
limit of the specification (1.18 V unlit).

Cause. The photocurrent lifts Q1's base by 5.5 mV through R_T, Q1 gains 8.5% and X1 falls,
so QA loses current and X2 rises. With VCCR held fixed, QB went from 2.96 to 4.90 mA, X3
fell and QF's emitter with it.

Fix. The VCCR regulator holds QB's emitter drop, so QB returns to its current when lit.
With the transistor bias in place, the op bench at tt and 1.575 V (``signoff sim
signoff/chapip.toml op --corner tt``, schematic) gives QB 3.38 mA unlit and 3.40 mA lit, and
the largest Vce is 1.237 V. Over the four corners of ``signoff run`` the worst HBT of the chain
was at 1.273 V, at ss_cold with vdd 1.575 V. These figures are from the first bias; with the
present one the whole run gives 1.277 V at ss_cold over every HBT of the chip.
