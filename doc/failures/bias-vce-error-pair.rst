A bias HBT at 1.49 V of Vce
===========================

Seen in the op bench at ss_cold with vdd set to 1.575 V (schematic), once the bias HBTs were
added to its device list: vce_max_v read 1.49 V against the 1.3 V of the specification,
which holds for every HBT of the chip, while the chain's worst was 1.27 V.

Cause. In the first bias, one HBT of the VB1 buffer's error pair had its collector on VCC
and its emitter on the pair's tail, about 0.09 V, so it saw the whole supply.

Fix. The present bias has no error pair on VB1: VB1 is a diode replica of Q1 on a held feed.
The largest Vce over the chip is now 1.277 V at ss_cold and 1.575 V (``signoff run``,
schematic). Any later pair with a collector on VCC needs a load that takes at least 0.3 V.
