The op bench read Vce in power-down
===================================

Seen in scratch wake transients of the version 3 bias attempt (schematic): QF's Vce is VCC
(1.50 V at tt, 1.427 V at ss_cold) whenever the chip is powered down, because QF's
collector is on VCC and power-down pulls its base and emitter to VSS. The op bench read
every Vce over the whole of each wake case, and the unbounded and short cases start in or
pass through power-down, so vce_max_v read at least the supply with any bias that pulls the
bases low. The specification limits Vce in operation.

Fix. ``benches/wake_cases.inc`` reads each Vce from the fall of PWDN to the end of the case,
so the wake-up itself is judged and the power-down before it is not. With the version 2 bias
a scratch copy of the op deck at tt and 1.575 V that printed every device still gave
1.617 V: the core's QN (collector on PG, which power-down pulls to VCC) at 1.617 V and QB
at 1.609 V in the unbounded case, both during the wake-up. Those are faults of the bias
(DR-24, DR-30), and vce_max stays in ``signoff/pending``.

Later. With the headers of ``bias-wake-vce.rst`` every HBT collector sits on a rail that is
pulled low in power-down (QF's on VCCF), so steady power-down no longer reads the supply as
Vce. The wake cases now read Vce over the whole case again, because reading from the fall of
PWDN had hidden QB and QF at 1.57 V for about 30 ns of every power-down entry (DR-43).
