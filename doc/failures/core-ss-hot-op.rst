The ac bench finds no operating point at ss_hot with the extracted core
========================================================================

Seen in ``signoff sim signoff/core.toml ac --corner ss_hot --samples 0`` with the first
drawn core: ngspice reported that the temperature limiting function received NaN, then gmin
stepping, source stepping and the transient operating point all failed, so bw_drawn has no
figure at ss_hot. The same deck with the schematic core converges at ss_hot after dynamic
gmin stepping, and the extracted core converges at tt, ss_cold and ff_hot.

Cause. The operating point at ss_hot is marginal for ngspice, and the extracted netlist
only changes the order of the devices and splits Rd1 of X1 into its two drawn strips. Run
by hand on the same deck, the extracted core converged (bw 18.04 GHz) once Rd1 was merged
back into one w=4u device, and again (bw 18.06 GHz) with the devices put in the
schematic's order. The answer does not depend on the order, so the failure is numerical.
``.option itl1=1000 itl6=1000``, ``gminsteps=40 srcsteps=40`` and ``method=gear`` did not
help.

Not fixed yet. The bench needs an operating point that holds whatever the device order
(for example a nodeset of the chain's collector levels taken from the schematic run), and
bw_drawn at ss_hot stays in signoff/pending until it has one. The two hand runs above
differ from the signed-off netlist, so their 18 GHz is not a result.
