HBT Vce above 1.3 V during the wake-up
======================================

Seen in ``signoff sim signoff/chapip.toml op --corner tt --samples 0`` (core extracted, bias,
gain stage B and follower schematic): vce_max_v 1.621 V at 1.575 V, 1.628 at ff_hot and
1.602 at ss_hot, against 1.3 V. The run.log prints one Vce a device and case, and three
devices passed 1.3 V within the first nanoseconds after PWDN fell:

.. list-table::
   :header-rows: 1

   * - Device
     - Vce
     - Cause
   * - QB (X3 on VCCS, emitter SENSE)
     - 1.60 V, 3.4 ns after the fall
     - the header, driven by PDS, brings VCCS up in about 1 ns while X2 and SENSE are low
   * - QN1 to QN8 (collectors on PG)
     - 1.61 to 1.62 V
     - power-down holds PG at VCC, and the wake-up kicks it above VCC
   * - QF (collector on VCC through XRC)
     - 1.575 V at the fall
     - the collector sits on VCC while base and emitter are pulled low

Each attempt below was judged first in a scratch deck (the op run's own deck, with the cells
swapped in and the short and unbounded wake cases kept) and then with the op bench.

Attempt 1: release on VCCR
--------------------------

A 200u cascode with its gate on VCC in series with the QN collectors, a NAND of ENS and VCCR
on the header gate, and a second 1000u header (VCCF) on the same gate for QF's collector.
Scratch deck at tt and 1.575 V: QN 1.20 V, QB 1.23 V in the short case, but QB 1.56 V in the
unbounded case and QF 1.53 V in the short one. After a wake-up from the power-down operating
point VCCR is up at about 220 ns, but X2 stays at 0.38 to 0.54 V for the whole microsecond,
so QB never conducts while VCCS is up. QF saw VCCF rise ahead of VCCS while QB pulled X3 down.
Dropped.

Attempt 2: release on QB's base
-------------------------------

The header gate is pulled down by XQG (Nx=1, its base on X2 through 20 kOhm) through XMGE, and
held down from VCCS by XMGL. VCCF's gate follows through 5 kOhm. In the scratch deck every HBT
stayed at or below 1.25 V in both cases. ``signoff sim signoff/chapip.toml op --corner tt
--samples 0`` then gave vce_max_v 1.351 V at 1.575 V and 1.336 at 1.5 V, and the cascode broke
bias_headroom_mv (-34 and -45 mV). A scratch operating point at ss_cold and 1.425 V put its
Vds at 48 mV against a Vdss of 102 mV. With the gate on VCC no width fits both devices:

.. list-table::
   :header-rows: 1

   * - Cascode width (l=0.5u)
     - QN margin at ss_cold
     - Cascode margin at ss_cold
   * - 8u
     - -13 mV
     - +19 mV
   * - 20u
     - +36 mV
     - -3 mV
   * - 200u
     - +116 mV
     - -55 mV

The release was kept and the cascode gate changed.

Attempt 3: cascode gate below VCC
---------------------------------

The cascode gate CG is held 0.1 to 0.14 V below the supply by a 2u copy of the NB line in
32u of rppd. Scratch operating points at ss_cold and 1.425 V: QN 33 mV and the cascode 29 mV
from saturation. The op bench at tt gave bias_headroom_mv 60.2 mV at 1.575 V and 46.5 at 1.5 V
(46.6 before), and vce_max_v 1.351 V. At ss_hot the power-down operating point at 1.575 V was
lost, because the detector's collector (GS) floated in power-down, and XMDG now pulls it to
VSS. At ff_hot vce_max_v was 1.362 V, with QN at 1.349 V 3 ns after a wake-up from the
power-down operating point. CG at VCC in power-down had left CN a threshold below VCC, and the
wake-up kicked it further. CG now hangs from ENS, and XMD5 pulls CN to VSS in power-down.

The ac bench lost bandwidth with the 1000u VCCF header. From ``signoff sim
signoff/chapip.toml ac --corner ss_hot --samples 0`` on copies of the worktree:

.. list-table::
   :header-rows: 1

   * - Variant
     - bw_ghz at ss_hot
     - peaking_db
   * - before (QF on VCC, no tap)
     - 20.915 to 21.138
     - 0.183
   * - 1000u header, 7 pF, rppd tap
     - 20.585 to 20.846
     - 0.117
   * - QF back on VCC, rppd tap
     - 20.835 to 21.069
     - 0.167
   * - 1000u header, 7 pF, no tap
     - 20.633 to 20.890
     - 0.113
   * - 1000u header, 14 pF
     - 20.549 to 20.809
     - 0.096
   * - 3000u header, 7 pF
     - 20.684 to 20.939
     - 0.146
   * - 3000u header, no capacitor, rhigh tap
     - 20.545 to 20.793
     - 0.168
   * - 3000u header, 7 pF, rhigh tap
     - 20.718 to 20.965
     - 0.145

The last variant is in the cell. At tt it gives 25.148 to 25.249 GHz against 25.228 to 25.329.

Attempt 4: the cell as it is
----------------------------

Attempt 3 with the 3000u VCCF header, 7 pF on VCCF and the rhigh tap. With 1.6 kOhm into
VCCF's header gate, QF reached 1.386 V at tt and 1.435 V at ss_hot in the dark-to-lit case,
40 ns after the fall, where QB's current overshoot (5.8 mA at tt) pulls X3 down while VCCF is
already up. With 6 kOhm VCCF follows VCCS by about 15 ns and the same case gives 1.323 V at
tt. The price is about 10 ns on the short wake-up. Figures of the cell, each from
``signoff sim signoff/chapip.toml BENCH --corner C --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
   * - vce_max_v at 1.575 V, tt
     - 1.621
     - 1.346 (QB, lit-to-dark case)
   * - vce_max_v at 1.575 V, ss_hot
     - 1.602
     - 1.313 (QF, dark-to-lit case)
   * - vce_max_v at 1.575 V, ff_hot
     - 1.628
     - 1.343 (QF, dark-to-lit case)
   * - vce_max_v at 1.575 V, ss_cold
     - no operating point
     - 1.390 (QB, lit-to-dark case)
   * - bias_headroom_mv, ss_cold (1.425 V)
     - 32.3
     - 29.6
   * - bias_headroom_mv, tt (1.5 V)
     - 46.6
     - 46.9
   * - wake t_ns, short case, tt
     - 48.1
     - 57.7
   * - wake t_ns, short case, ss_cold
     - 32.6 to 66.0 over the corners
     - 79.8
   * - pwdn idd_ua, ff_hot
     - 0.114
     - 0.137
   * - pwdn vbase_max_mv, ff_hot
     - 22.2
     - 22.2
   * - startup idd_ratio, tt
     - 0.999 to 1.001
     - 0.999 to 1.001
   * - stab pm_deg and gm_db, tt
     - 70.8 and 25.6
     - 70.7 and 25.6
   * - power p_mw, tt
     - 30.6
     - 30.575
   * - ac bw_ghz, tt
     - 25.228 to 25.329
     - 25.148 to 25.249
   * - ac bw_ghz, ss_hot
     - 20.915 to 21.138
     - 20.717 to 20.964

Zt moves by less than 0.01 dB at tt and ss_hot, and peaking falls from 0.12 to 0.09 dB at tt
and from 0.18 to 0.15 dB at ss_hot. Flatness moves from 1.60 to 1.59 dB at tt and from 2.03 to
2.01 dB at ss_hot. Every run is schematic for the bias,
stage B and the follower, with the core extracted. The op runs at ss_cold and 1.575 V now
find an operating point, and no run lost one. Not run for the cell: noise, sparam, eye,
overload, the mismatch samples and the other corners of wake, startup, stab and ac.

Remaining excess
----------------

Every figure above 1.3 V that the op bench reads in the cell comes from a wake-up whose
stage currents have not returned within the microsecond of the wake cases, which is the open
wake_live row. Where else the row is missed is in doc/bias.rst (Open items). In the
lit-to-dark case QB settles at about 1.6 mA instead of 3.4 mA (SENSE 33 mV), so X3 rises to
within 0.2 V of VCCS and QB's Vce is 1.35 V from about 100 ns on. In the dark-to-lit case QB
runs at about twice its current, X3 sits low and QF's Vce is 1.30 to 1.32 V. The same
scratch cases run on the cells as they were before gave the same QB and QF figures from
60 ns on (QB 1.345 V, QF 1.31 V at tt), where the first nanoseconds had hidden them. In the
unbounded case the chain does not wake within the microsecond, and the headers now stay off,
so QB and QF sit at a few mV.

Not fixed: the stage currents after those wake-ups belong to the held trim and pass gate of
the regulator (``bias-wake-time.rst``).

Attempt 5: no saturated detector
--------------------------------

The latch holds the header gate low through XQG's collector, so in operation XQG sat
saturated with its base driven from X2, against the specification's rule that the bias keeps
its transistors out of saturation. The op bench's headroom list had left it out. An NMOS
detector in its place (100u/0.45u, gate on the tap) released the headers too early where the
NMOS threshold is low: ``signoff sim signoff/chapip.toml op --corner tt,ff_hot --samples 0``
with the VB1 and VCCR changes of ``flatness-rails.rst`` gave QB 1.553 V at ff_hot in the
unbounded case, 600 ns into the wake-up. Dropped. XQG stays, and XMGT (2u, gate on VCCS) now
takes its base to VSS once VCCS is up, so XQG is cut off under the latch. The tap then draws
about 45 uA from X2, which the trim takes up. The same op run at tt, ss_hot and ff_hot gave
vce_max_v 1.3465 V at tt and 1.575 V (QB, lit-to-dark case), 1.290 at ss_hot and 1.297 at
ff_hot. ``signoff sim signoff/chapip.toml wake --corner ss_cold,tt --samples 0`` gave the
short case 80.4 ns and 1.87% at ss_cold, 56.0 ns and 1.13% at tt.

Power-down entry and short pulses
---------------------------------

The latch was reset from ENS and the rails pulled down from PDS, which fall slowly on
purpose, so on every power-down entry the headers stayed on for about 30 ns while VCCR and X2
collapsed (DR-42, DR-43). Once the wake cases read Vce over the whole case and the op bench
gained a 40 ns pulse, ``signoff sim signoff/chapip.toml op --corner tt --samples 0`` gave
1.569 V at 1.575 V: QB 28 ns into the entry of the short, light-change and pulse cases, and
QF 64 ns into it. bias_ctrl now gives the headers ENF and P1, fast copies of PWDN, for the
latch reset and the rail pull-downs, XMFP turns VCCF's header off without XRHF's lag and XMDF
is 40u. The same op run at tt and ff_hot then gave 1.3464 V at tt and 1.575 V and 1.297 at
ff_hot, the lit-to-dark and dark-to-lit figures above, with every entry and the pulse within
1.3 V. ``signoff sim signoff/chapip.toml wake --corner ss_cold,tt --samples 0`` gave the
short case 80.6 ns at ss_cold and 56.2 ns at tt, as before.
