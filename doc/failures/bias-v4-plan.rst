Version 4 plan did not close
============================

Version 4 was to keep version 2's blocks and drive its three held nodes live: the VB1 feed
gate from its own 500 uA diode with a sink boost from enable to the end of a window, the
VCCR pass gate from the error amplifier with a 600 uA tail boost in the window, and the trim
shorted to mid-range in power-down and acquired in a 35 to 75 ns window by a fast
undegenerated pair. It was reviewed before any design work, by reading, hand calculation and
scratch runs on schematic stand-ins of the regulator (operating points with extra current pushed into
VB1, stab runs with the 10 pF on GP removed and with the boosted tail, an ac injection into
TRIM). The findings are DR-34 to DR-41 in ``doc/design_review.rst``.

Cause. Three of them stop the plan at its root. The feed boost makes Q1 carry twice its
current for the whole window, which starves QA and saturates QB, so the fast trim acquires
a false state (DR-34). C_T returns to a 3 to 4 kOhm diode node, so the fast loop crosses at
40 to 55 MHz with negative phase margin, and the boosted regulator keeps only 27 to 35
degrees (DR-35, DR-36). With loops slowed until they are stable, a single mid-range preset
starts the trim up to 33 mV of VCCR away at the slow corners, and it needs 74 ns to come
within the 2.5 mV that OUT allows, while the window ends near 88 ns at ss_cold (DR-37).

Not built. A version that can close needs the feed boost to end before the trim window, a
window opened by the chain being alive and reset by a supply-good detector, slew-only boosts,
C_T returned to VCC, and a trim preset that follows the light, or a chain with less DC gain
from VCCR to OUT.
