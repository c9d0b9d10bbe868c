Input range and overload
========================

The stated input range is 0 to 110 uA of average photocurrent with 100 uApp of signal, and
every bench runs over it. Above it, the overload limit is the largest optical modulation
(OMA) and the largest average photocurrent at which the eye stays open and every HBT of the
chain keeps its Vce within 1.3 V at 1.575 V. ``make overload`` runs
``benches/overload.sp`` (PRBS7 at 25 Gb/s, one period of warm-up and two judged, the low
level at 10 uA unless the average is given) through ``sweeps/overload.toml``.

The figures below are from ``make overload`` on 2026-12-20 (``signoff sim
sweeps/overload.toml overload --samples 0 --at ...``), schematic with the core's wiring left
out, with the chain of ``doc/chain.rst`` after the crossed-corner refit and the bias with its
1.7 kOhm trim source resistors. The thermal nodesets of the cells came after this run; they
seed the operating-point search only.

Signal, low level at 10 uA:

========== ================ ================ ================
OMA        tt, 1.575 V      ss_hot, 1.575 V  ff_hot
========== ================ ================ ================
100 uApp   57.4 mV, 1.200 V 51.2 mV, 1.183 V 61.0 mV, 1.223 V
200 uApp   117 mV, 1.283 V  105 mV, 1.268 V  124 mV, 1.349 V
300 uApp   178 mV, 1.392 V  159 mV, 1.354 V  187 mV, 1.463 V
500 uApp   287 mV, 1.554 V  261 mV, 1.508 V  295 mV, 1.569 V
700 uApp   328 mV, 1.589 V  320 mV, 1.572 V  336 mV, 1.592 V
1 mApp     333 mV, 1.621 V  324 mV, 1.608 V  313 mV, 1.603 V
========== ================ ================ ================

Each cell gives the eye height and the largest chain Vce. The eye width is 37.6 to 38.3 ps
up to 500 uApp and falls to 20 to 30 ps at 1 mApp.

Average photocurrent, 100 uApp:

========== ================ ================ ================
Average    tt, 1.575 V      ss_hot, 1.575 V  ff_hot
========== ================ ================ ================
110 uA     59.2 mV, 1.201 V 52.7 mV, 1.187 V 62.5 mV, 1.232 V
200 uA     62.3 mV, 1.202 V 55.3 mV, 1.193 V 65.1 mV, 1.242 V
300 uA     65.4 mV, 1.202 V 57.9 mV, 1.201 V 67.9 mV, 1.256 V
500 uA     71.2 mV, 1.308 V 58.9 mV, 1.406 V 53.1 mV, 1.544 V
1 mA       no operating point at any of the three corners
========== ================ ================ ================

So the OMA limit lies between 100 and 200 uApp, set at ff_hot by the chain's Vce (1.349 V
at 200 uApp), and the average limit between 300 and 500 uA. Both are short of the 1 mApp
aimed at. Above the limit the output stays an open eye up to 1 mApp, but an HBT of the chain
runs above the specification's 1.3 V of Vce, about 1.35 to 1.46 V at 200 to 300 uApp and 1.6 V
at 1 mApp. At 1 mA of average the trim runs out of range and the operating point does not
converge. The limit stands in ``signoff/pending``.
