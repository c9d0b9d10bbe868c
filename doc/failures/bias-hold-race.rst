Held references moved at power-down
===================================

Seen in a scratch copy of the wake bench at tt (schematic) with a version of the cell that
holds the VB1 feed gate, the VCCR pass gate and REF on capacitors through power-down (version
A in ``bias-wake-time.rst``). The held REF came back 10 mV low (1.169 V against 1.179 V), and
the stage currents ended 2.55% away from the operating point.

Cause. The hold switches opened on a late enable (ENL) whose reset took 3 to 5 ns after PWDN
rose, while the power-down pull-downs and the core shut-off acted on PWDN and EN within 1 ns.
REF and PG2 had started to collapse before the switches opened. At ss_cold the trim amplifier,
whose tail switch sat on PWDN, also swung its output while its gate was still closed.

Fix. The core and every pull-down now act on ENS and PDS, buffered copies of PWDN whose
falling edge is slowed by a 1u/1u NMOS, and ENL is reset by a 40u NMOS on PWDN into 0.3 pF.
The trim amplifier's tail follows PDS. In a scratch wake run at ss_cold the switches opened
about 1.5 ns after PWDN rose, before ENS moved, and the held trim voltage changed by 0.01 mV. This
fix is in the replica version only, which is not in the cell.
