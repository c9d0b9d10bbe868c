No operating point at ff_hot between about 50 and 100 uA of light
==================================================================

Seen in ``signoff run signoff/core.toml -j 3`` with the core drawn for six Q1 instances and
the 4 um load strips. At ff_hot ngspice reported that the temperature limiting function
received NaN, then dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, so bw_drawn had no figure there. The schematic core
failed the same way (``signoff sim signoff/core.toml ac --corner ff_hot --schematic
--samples 0 -j 2``), so the drawing is not the cause.

What was found, in scratch copies of the ac deck at ff_hot (schematic bias, extracted core):

* A weak shunt of 1e10 Ohm on every node (``option rshunt=1e10`` in the decks that need an
  operating point) and ``noopiter`` in the options let the operating point converge unlit and
  at 110 uA, and at 40 uA. At 55, 60, 65 and 80 uA it still fails, in any order of the
  lights, so the 60 uA case of ac, noise and eye has no figure at ff_hot.
* A DC sweep of the photocurrent from 0 to 110 uA in 2 uA steps converges at every point and
  is smooth (Q1 7.07 to 7.58 mA, QA 5.62 to 5.68 mA, QB 3.40 to 4.13 mA, VCCR 1.224 to
  1.247 V), so a solution exists and nothing switches there. The failure is numerical: an
  operating point from scratch does not find it, and ngspice starts every operating point,
  the one inside an ac analysis too, from scratch.
* Tried without effect on the 60 uA operating point: gmin of 1e-9, 1e-11 and 1e-12, rshunt of
  1e8 to 1e11, ``method=gear``, reltol 1e-3, itl1 1000, pivrel, abstol, vntol, more gmin and
  source steps, ``optran`` with a supply ramp of 200 ns to 1 us, and a nodeset of every
  chain node at its tt level.

Not fixed. The rows that need the 60 uA case at ff_hot stay in ``signoff/pending`` with this
reason. The NaN comes from an HBT's self-heating in the first iterations; the next step is
to find that device (the chain's Nx 1 instances carry the highest current density at
ff_hot) and give the iterations a bounded start there.
