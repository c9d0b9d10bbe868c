Chain never declared alive at mid-range trim
============================================

This is a record of the version 3 attempt, which did not reach a working cell and is
not in ``cells/bias.sp``; the cell there is still version 2 (``doc/bias.rst``).

Seen in the first scratch wake transient of version 3 at tt (schematic, from the power-down
operating point): AL never rose, the trim stayed at its mid-range preset and VCCS stayed on
its precharge, with QB at 1.16 mA and SENSE at 20.8 mV against an alive threshold of DREF/2
(30 mV).

Cause. At mid-range (TRIM equal to VTH) the trim current was 36 uA where the operating point
needs 23 uA, and the chain's DC gain turns that into a third of QB's current, below the
threshold. The threshold must sit below every state the preset can leave.

Fix. The threshold is DREF/4 (a tap of four strips), and XMVS sets VTH's diode to 24 uA, the
trim current of the operating point at tt and ss_hot, so the preset starts near the setting.
