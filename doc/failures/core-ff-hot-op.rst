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

Found later. The DC sweep also showed that the trim loop was not regulating at ff_hot: its
amplifier sat at the top of its range (``bias-trim-range.rst``). Forcing TRIM in a scratch
copy made the operating point converge, and with the trim source's resistors raised to
1.7 kOhm the nominal ff_hot operating point converges at 0, 60 and 110 uA in the ac, noise
and eye benches.

What the benches do now. Tried on scratch copies of the failing decks: KLU (it also broke
tt and slow samples), a nodeset of the core's nodes at their ff_hot values, a 1 MOhm leak on
TRIM, a 2 MOhm start-up resistor from VCC to the core's VBE, optran with a supply ramp (it
returned nonsense) or with shorter steps, and self-heating switched off on the bias HBTs only.
None made every case converge. Every failing run names the core's diode XQ1 in its last,
transient, attempt. With self-heating switched off on every HBT (selft=0, diagnosis only,
since it changes the chain's operating point) every case converged, so the search is upset
by the HBTs' thermal nodes and not by a missing solution.

A nodeset of the thermal nodes at 0 (ambient) is the one aid that helped broadly: the
chain's cells (``tia_in``, ``gain_stage``, ``out_ef``) carry it for their own HBTs, and
``benches/harness.sp`` and ``benches/stab.sp`` give it to the extracted core's X9 to X20. In
the bias cell, on every HBT, it made the power-down operating point fail at ss_cold. Later,
with the released headers of ``bias-wake-vce.rst``, the enabled operating point at ss_hot
failed in the pwdn and stab benches. A nodeset on the delta-Vbe core's nine HBTs alone
(``signoff sim signoff/chapip.toml pwdn stab --corner C --samples 0`` at all four corners,
and wake at ss_cold) converged everywhere, so the core carries one, and so does the VB1
replica (``flatness-rails.rst``).
The op bench runs with gmin at its default of 1e-12, because with 1e-10 one of its ss_cold
runs lost its operating point. A nodeset only seeds the first iterations, so none of this
moves a figure.

Still open. The result stays sensitive: small changes of the bias or of the options move
which bench, corner and mismatch sample fails. ``signoff/pending`` lists what the last whole
run could not measure.
