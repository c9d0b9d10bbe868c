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

Fix. The first Newton step of the extracted netlist sends an HBT's temperature node to NaN
before any stepping starts. A minimum conductance of 1e-10 S on every node
(``gmin=1e-10`` in the ``[spice]`` options of every configuration) keeps that step finite.
In scratch op runs of the same ss_hot deck both that option and a nodeset of VB1, VCCR and
VCCS converged, to the same stage currents (Q1 5.044 mA, QA 2.887 mA, QB 3.585 mA, QF
4.137 mA); the option was kept because it does not depend on the levels of the design.
At tt, ``signoff sim signoff/chapip.toml ac --corner tt`` with the extracted core gave the
same figures with and without it (bw 26.89 GHz, zt 54.43 dBOhm), and at ss_hot the ac bench
now converges at every light (bw 17.68 GHz, zt 50.21 dBOhm, first drawn core).
