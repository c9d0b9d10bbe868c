The ac bench finds no operating point at ff_hot
===============================================

Seen in ``signoff run signoff/core.toml -j 3`` with the core drawn for six Q1 instances and
the 4 um load strips. At ff_hot ngspice reported that the temperature limiting function
received NaN, then dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, so bw_drawn has no figure there and the run ends in
SIGNOFF FAIL. The extracted core converges at tt, ss_cold and ss_hot.

Cause. Not the drawing: the same bench with the schematic core
(``signoff sim signoff/core.toml ac --corner ff_hot --schematic --samples 0 -j 2``) fails
in the same way. The operating point of the chain at ff_hot is being worked on in the
schematic.

Fix. None in the layout. The gmin of 1e-10 S that settled ss_hot (``core-ss-hot-op.rst``)
is already in place, and no other option or nodeset was added, so the failure stays in
view until the schematic converges.
