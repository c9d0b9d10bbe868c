Crossed corners
===============

The locked corners move process, passives, supply and temperature together. The
specification's ranges also allow them to cross, so each block's shortest bench was run
once at the crossings below, outside CI: ac for the chain blocks (core, gain_stage,
out_ef), stab and pwdn for the bias. The run is ``make crossed`` (``signoff sim
sweeps/crossed.toml ac stab pwdn --samples 0``), on 2026-12-20, with the cells as they are
now: bias version 2, the chain of ``doc/chain.rst``, all schematic (no layout, and the core's
wiring left out). ac prints each figure at 0, 60 and 110 uA; the table gives the range.

======================= ============== ========== ============ =========== ======= ======= ===========
Corner                  zt dBOhm       bw GHz     peaking dB   flat_db     pm deg  gm dB   pwdn idd uA
======================= ============== ========== ============ =========== ======= ======= ===========
ff, bcs, 0 C, 1.425 V   54.03 - 54.73  39.0, 39.4 2.14 - 2.22  1.14, 1.16  72.5    26.4    0.010
ss, wcs, 85 C, 1.575 V  no op          no op      no op        no op       no op   no op   0.024
ss, bcs, 0 C, 1.425 V   49.75 - 50.40  32.9, 33.3 0.91, 0.96   1.78, 1.83  70.4    25.1    0.010
ff, wcs, 85 C, 1.575 V  no op          no op      no op        no op       no op   no op   no op
tt, wcs, 85 C, 1.425 V  53.76 - 54.41  24.4, 24.8 0.17         1.57, 1.70  73.1    26.7    0.044
tt, bcs, 0 C, 1.575 V   52.54 - 53.13  35.9, 36.2 1.51, 1.57   1.41, 1.43  68.8    24.6    0.011
sf, 27 C, 1.5 V         53.32 - 53.97  30.8, 31.2 0.26, 0.31   1.51, 1.52  69.1    24.6    0.012
fs, 27 C, 1.5 V         no op          no op      no op        no op       69.4    25.3    0.011
======================= ============== ========== ============ =========== ======= ======= ===========

bw and flat_db give the lowest and highest of the three lights, pm and gm the worst loop.

Every power-down base stayed below 28.4 mV where the bench ran (limit 50 mV).

What failed
-----------

* Peaking reaches 2.14 to 2.22 dB with fast transistors and fast passives at 0 C and 1.425 V,
  over the 2 dB limit. The coils were fitted at the four locked corners, where ff_hot peaks
  1.4 dB. Cold, the fast HBTs' fT is higher still, and the same coils over-peak. Not mended;
  the fit must include this crossing.
* Zt falls to 49.75 dBOhm with slow transistors and fast passives at 0 C and 1.425 V. The
  stage currents follow Vt ln 8 over rppd, so low rppd raises the currents, and the slow HBTs
  with their emitter and load resistors low give less gain than at ss_cold. Not mended.
* No operating point at ss 85 C 1.575 V (ac, stab), ff with wcs passives 85 C 1.575 V (ac,
  stab, pwdn) and fs (ac). This is the convergence problem of
  ``doc/failures/core-ff-hot-op.rst``.

All three stand in ``signoff/pending`` under crossed-corners. The locked corners are
unchanged.
