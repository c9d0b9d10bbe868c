Bias headroom lost at ss_cold with light
========================================

Seen in ``signoff sim signoff/chapip.toml op --corner ss_cold`` after the chain moved to six
Q1 instances and a 5 Ohm Re1: bias_headroom_mv -18.7 mV against the locked 0 mV, where the
first cut had 41.8 mV. A scratch copy of the op deck that printed every device's margin
showed it only in the lit run: the trim source XMTR at -18.7 mV, the error pair's XMA at
-1.2 mV and the pass device XMP at +3.8 mV. Unlit the least margin was 52 mV.

Cause. The smaller Re1 makes Q1's current follow the light more (the light lifts Q1's base
by R_T times its value), the trim holds QB by raising QA, and VCCR rises by about 40 mV at
110 uA. At 1.425 V the trim source, the error pair and the pass device run out of room.

Attempts, each run as the op, wake and startup benches at tt, ss_cold, ss_hot and ff_hot
(``signoff sim signoff/chapip.toml wake op startup --samples 0``, schematic bias, extracted
core):

1. Pass device 4000u to 5000u, the source resistors of XMV and XMTR from 50 um to 20 um, and
   C_T from 8 pF to 11.6 pF to keep the trim's corner: 55.0 mV of headroom at ss_cold, but
   the operating point no longer converged in the wake bench at tt, the op bench at ss_hot
   and 1.575 V, and the startup bench at ff_hot.
2. Pass device 5000u and the source resistors at 35 um, C_T unchanged: the operating point
   failed at ff_hot in wake, op and startup and at ss_hot in op.
3. The cell as before both changes: every operating point of those benches converges, and
   the row misses by 18.7 mV.

The cell stays as in 3, and bias_headroom stands in ``signoff/pending``. The lasting fix is
a bias that does not need VCCR to follow the light (version 3, ``doc/bias.rst``).
