Vce over the op bench's transients reached 1.62 V
=================================================

Seen in ``signoff sim signoff/chapip.toml op --corner tt --samples 0 --schematic``: a
largest Vce of 1.617 V at 1.575 V and 1.537 V at 1.5 V, against the 1.3 V limit. The
settled operating points stay near 1.18 V as before. The same run on the chain before Q1
went to six instances gave the same 1.617 V, so the change of this pass did not cause it.

Cause. Not yet found. The bench now takes the largest Vce of every HBT over the wake-up
cases and an eye at the top of the input range, and it still reads QF's Vce from VCC,
which overstates it by the 112 mV of the collector resistor. The device and the case that
set the figure must be printed before a fix can be chosen.

Not fixed.
