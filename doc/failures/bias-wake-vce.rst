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
