Input range and overload
========================

The stated input range is 0 to 110 uA of average photocurrent with 100 uApp of signal, and
every bench runs over it. Above it, the overload limit is the largest optical modulation
(OMA) and the largest average photocurrent at which the eye stays open and every HBT of the
chain keeps its Vce within 1.3 V at 1.575 V. ``make overload`` runs
``benches/overload.sp`` (PRBS7 at 25 Gb/s, one period of warm-up and two judged, the low
level at 10 uA unless the average is given) through ``sweeps/overload.toml``. The figures
below are from that bench on 2026-12-20, schematic (core wiring left out), bias version 2,
run as ``signoff sim sweeps/overload.toml overload --samples 0 --at ...`` at the corners
named.

=================== ============ ============ ========== ==========
Case                Corner       height mV    width ps   Vce max V
=================== ============ ============ ========== ==========
100 uApp, 60 uA     tt, 1.575 V  48.1         39.3       1.271
300 uApp, 160 uA    tt, 1.575 V  149.3        38.9       1.425
500 uApp, 260 uA    tt, 1.575 V  245.3        38.4       1.527
1 mApp, 510 uA      tt, 1.575 V  321.4        37.7       1.624
500 uApp, 260 uA    ff_hot       263.4        38.9       1.533
1 mApp, 510 uA      ff_hot       321.5        29.1       1.736
100 uApp, 200 uA    ff_hot       55.5         39.3       1.200
=================== ============ ============ ========== ==========

The eye stays open up to 1 mApp, but the chain's Vce passes 1.3 V between 100 and 300 uApp
of signal, so the OMA limit is set by Vce and lies in that interval, well short of the
1 mApp aimed at. With 100 uApp the chip keeps an open eye and its Vce at 200 uA of average
photocurrent at ff_hot. At 100 and 300 uApp at ff_hot, and at 500 uA and 1 mA of average,
the operating point did not converge (``doc/failures/core-ff-hot-op.rst``), so those cases
have no figure. Above the limit the output stays an open eye, but an HBT of the chain runs
above the specification's 1.3 V of Vce, about 1.4 V at 300 uApp and 1.6 to 1.7 V at 1 mApp.
The limit is not yet narrowed down and stands in ``signoff/pending``.
