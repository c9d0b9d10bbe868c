Signal chain
============

The chain is four npn13G2 stages in a row, DC coupled: the input stage (``tia_in``), gain
stages A and B (both ``gain_stage``) and the follower (``out_ef``). Every interstage node is
a pi-type inductor peaking network as in "A 40-Gb/s Transimpedance Amplifier in 0.18-um
CMOS Technology", Section III, and so is the input, where the photodiode and Q1 are the two
capacitors of the pi. The coils are lumped models (``cells/coil.sp``) placed by the top
level only, so the drawn core holds no coil.

Every resistor of the chain is rppd, loads and emitters alike, so each stage's gain is a
ratio of like resistors. The PTAT bias current is Vt ln 8 over rppd as well, so the gain
holds over process and temperature.

Stages
------

Q1, QA and QB are built from Nx 1 instances, because an Nx 2 instance brings twice the
collector capacitance (Cmu and Ccs) at the same current and the stages run well below the
current of peak fT. Every instance draws its own area error in the kit's mismatch model,
so more instances give a smaller Vbe error. The sizes come from the ``make tables`` run
(``tables/npn13g2_tt.csv``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Current at tt
     - Emitter
     - Load at its collector node
   * - input, Q1
     - six Nx 1
     - 5.0 mA
     - Re1 5 Ohm
     - Rd1 100 Ohm and Rd2 of stage A 100 Ohm
   * - stage A, QA
     - six Nx 1
     - 3.3 mA
     - Re 13 Ohm
     - Rd1 146 Ohm and Rd2 of stage B 146 Ohm
   * - stage B, QB
     - six Nx 1
     - 3.3 mA
     - Re 20 Ohm, its top is SENSE for the VCCR trim
     - Rd1 130 Ohm and Rd2 of the follower 505 Ohm, on VCCS
   * - follower, QF
     - four Nx 2
     - 3.2 mA
     - 1.2 kOhm pull-down and the 50 Ohm back-termination
     - 36 Ohm to VCC

The follower's current flows mostly into the load model (50 Ohm to VSS, DC coupled, as the
next stage's input), and the 1.2 kOhm pull-down alone carries about 0.25 mA. An AC-coupled
load or an open output leaves QF at that current, so its bandwidth and its drive into a
capacitive load drop. The sparam bench, which replaces the load by a 50 Ohm port, sees the
same DC path.

Each Nx 1 instance has 28.5 Ohm of internal emitter resistance, so the six instances of a
stage add 4.75 Ohm to its emitter resistor. Q1's six Nx 1 instances have half the emitter
area of the VB1 replica's six Nx 2 instances, and Re1 is twice the replica's, so the
replica sets Q1's current at half its own.

Q1 went from eight instances to six because the input node was the slowest network in the
chain. Two fewer instances take about 8 fF of Cmu and Ccs off B1 and X1, and at ss_hot
with 110 uA the bandwidth rose from 18.4 to 21.8 GHz with the same coils. The smaller Q1
has more internal emitter resistance, so Re1 went from 6.6 to 5 Ohm to win back 0.8 dB of
Zt, and the replica's Re1 copy (XRER) and the current probe in the harness follow it.

DC levels
---------

The trim holds QB's emitter drop at DREF (50 uA in 60 times Re). VCCR then settles where
stage A's Vbe, emitter drop and X1's load drop add up to stage B's Vbe, emitter drop and
X2's load drop. Both sums are about 0.29 V at tt, and they must stay equal when any of the
drops changes. An error of stage 1 reaches QA's current through the trim loop with a gain
of RL2 over RL2 minus QA's emitter resistance, so stage A has the smaller emitter drop.

The table holds the DC targets at tt, dark, on the schematic. The stage currents come from
``signoff sim signoff/chapip.toml ac --corner tt --samples 0 --schematic`` and the node
levels from the same operating point printed node by node.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target at tt
   * - Q1, QA, QB, QF current
     - 4.94, 3.25, 3.35, 5.58 mA
   * - emitter drops (e1, ea, SENSE, QF emitter)
     - 25, 42, 67, 335 mV
   * - load drops (X1, X2 below VCCR, X3 below VCCS, QF collector below VCC)
     - 263, 251, 285, 112 mV
   * - VB1, VCCR, VCCS
     - 0.893, 1.152, 1.476 V
   * - X1, X2, X3, OUT
     - 0.888, 0.901, 1.191, 0.168 V
   * - DREF
     - 68 mV

With 110 uA of average photocurrent Q1's base rises by R_T times the current, Q1 runs
about 9% higher and the trim lifts VCCR by about 38 mV. The highest VCCR met in the first
resize was 1.245 V at ff_hot with 110 uA, and it was not measured again since.

Results
-------

Every figure below is from the schematic, with the core wire estimates of the first drawing
(B1 4.0 fF, X1 6.3 fF, BA 5.7 fF, X2 4.6 fF) added as capacitors beside ``Xcore`` in a
working copy of ``cells/chapip.sp`` only, since ``cells/core.sp`` must stay free of
capacitors for LVS. The ac figures at tt, ss_cold and ss_hot come from ``signoff sim
signoff/chapip.toml ac --corner C --samples 0 --schematic``, which prints each figure at 0,
60 and 110 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Light (uA)
     - zt_dbohm
     - bw_ghz
     - peaking_db
     - flat_db
   * - tt
     - 0
     - 53.28
     - 29.34
     - 0.15
     - 1.53
   * - tt
     - 60
     - 53.65
     - 29.12
     - 0.15
     - 1.52
   * - tt
     - 110
     - 53.94
     - 28.96
     - 0.15
     - 1.52
   * - ss_cold
     - 0
     - 51.88
     - 22.50
     - 0.18
     - 1.82
   * - ss_cold
     - 60
     - 52.36
     - 22.26
     - 0.18
     - 1.79
   * - ss_cold
     - 110
     - 52.72
     - 22.08
     - 0.18
     - 1.77
   * - ss_hot
     - 0
     - 51.57
     - 20.47
     - 0.21
     - 1.95
   * - ss_hot
     - 60
     - 51.95
     - 20.27
     - 0.20
     - 1.91
   * - ss_hot
     - 110
     - 52.23
     - 20.12
     - 0.20
     - 1.83
   * - ff_hot
     - 0
     - 54.40
     - 35.65
     - 1.43
     - 1.39
   * - ff_hot
     - 60
     - 54.68
     - 35.41
     - 1.40
     - 1.39
   * - ff_hot
     - 110
     - 54.90
     - 35.23
     - 1.37
     - 1.40

At ff_hot the ac bench lost its operating point at 0 uA (see the failure note on the
operating point), so the ff_hot rows come from a copy of the ac deck at the same corner and
lights whose operating point starts from a ``.nodeset`` of every node. That copy gives the
same figures as the bench where both converge (20.12 GHz at ss_hot with 110 uA in both,
and 29.32 against 29.34 GHz at tt dark). Its flat_db uses 40 points a decade.

Noise at ss_hot is 29.3 to 29.5 pA/rtHz over the three lights, and 25.6 to 25.8 pA/rtHz
at ss_cold (``signoff sim signoff/chapip.toml noise --corner C --samples 0 --schematic``).
``signoff sim signoff/chapip.toml power --corner tt --samples 0 --schematic`` gives
34.1 mW. The op bench at tt (``signoff sim signoff/chapip.toml op --corner tt --samples 0
--schematic``, which also runs at 1.575 V) gives a largest Vce of 1.617 V at 1.575 V and
1.537 V at 1.5 V, over the 1.3 V limit. The same run on the previous chain gave the same
1.617 V, so the miss comes from the whole-transient cases that the bench now reads, not
from this change (see the failure note). The op bench at ff_hot lost its operating point
like the ac bench, so it gave no Vce there.

Ten mismatch samples (``signoff sim signoff/chapip.toml ac --corner C --schematic``, every
sample at all three lights) gave these ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_ghz
     - zt_dbohm
     - Stage current sigma (Q1, QA, QB, QF)
   * - ss_cold
     - 20.09 to 22.33
     - 51.80 to 53.87
     - 8.5, 12.5, 15.5, 11.5 %
   * - ss_hot
     - 18.15 to 20.29
     - 51.47 to 53.20
     - 7.5, 10.5, 13, 13.5 %

Every sample keeps 17 GHz and 50 dBOhm, but ss_hot falls below the 18.6 GHz that leaves
room for extraction. Its three lowest samples (18.15 to 18.90 GHz) are those with Q1
running high (5.4 to 5.8 mA dark against 5.0 nominal). Stage A then needs more VCCR than
the regulator can give at 1.425 V, the trim loses stage B (QB reaches 4.75 mA dark and
4.88 mA at 110 uA in the lowest sample, against 3.56 nominal) and the follower current
falls to 2.5 mA, as in the earlier note on VCCR dropout. The spread of Q1's current, which the trim
passes on to stage A, is the first thing to reduce.

Coils
-----

The coils were fitted at all four corners together. Each step scaled one coil, kept it if
the smaller of the ss_hot and ss_cold bandwidths at 110 uA rose and no corner peaked by more
than 1.45 dB, and the step shrank from 25% to 6% once no coil moved. ``cells/chapip.sp``
gives each coil as a fraction of its start value (1.50, 0.86 and 0.80 times R^2 Cd for Ld2,
Ls1 and Ld1).

.. list-table::
   :header-rows: 1

   * - Node
     - Ld1
     - Ls1
     - Ld2
   * - input (L_T, L_in)
     - 0.28
     - 0.31
     -
   * - X1
     - 0.22
     - 0.60
     - 1.33
   * - X2
     - 0.14
     - 1.85
     - 0.10
   * - X3
     - 0.63
     - 2.00
     - 0.33

The table holds the refit for the crossed corners, with X3's loads split into 130 and
505 Ohm and the follower's pull-down at 1.2 kOhm (``doc/crossed_corners.rst``). X3's
fractions still refer to the start values of two 166 Ohm loads. The figures under Results
and the paragraphs below come from the earlier fit, which is described here.

The fast corner sets the coils. With the fitted set ff_hot peaks by 1.44 dB while ss_cold
and ss_hot peak by 0.2 dB, and every step of 12% or more on any single coil either cost
bandwidth at the slow corners or took ff_hot past the limit. The reason is the spread of
the stage currents. At ff_hot, dark, they are 1.41 (Q1), 1.59 (QA), 1.23 (QB) and 1.69 (QF)
times those of ss_hot. The bias holds gm times R, but not the HBT's own emitter resistance
(Vt over I), its fT or the fixed collector capacitances, so ff_hot has 2.2 dB more Zt and
1.75 times the bandwidth of ss_hot. A network that is well damped at ss_hot is then tuned
far above its own pole at ff_hot and peaks. Stage A spreads most, because its current is
set through X1 by the trim and so carries Q1's error as well as its own. A chain whose
stage currents spread less between ff_hot and the slow corners would let the coils grow.

Low-frequency shape
-------------------

With VB1, VCCR and VCCS each tied to VSS through 1 F in a copy of the ac deck at tt, the
chain's own response sits 1.01 dB below the midband from 100 kHz to 3 MHz and comes back
by 100 MHz. Each common-emitter stage loses about 0.3 dB there and the follower 0.09 dB,
which points at HBT self-heating (see the failure note). With the real rails the same copy
gives +1.61 dB at 1 MHz, so the bias rails, not the chain, set flat_db at present. The
chain's own part was not reduced in this pass.

Open
----

These plan targets are not met on the schematic yet.

* The worst-corner bandwidth is 20.12 GHz (ss_hot, 110 uA) against the 22 GHz target, and
  the lowest mismatch sample at ss_hot is 18.15 GHz against 18.6. The fast corner holds the
  coils, and Q1's current spread pushes the VCCR regulator into dropout in the low samples.
* The ac and op benches lose their operating point at ff_hot, so the ff_hot figures above
  come from a copy of the deck with node sets, and Vce at ff_hot is not measured.
* flat_db is 0.76 to 0.91 dB at tt, ss_cold and ss_hot and 1.19 to 1.23 dB at ff_hot
  with the present rails (``doc/failures/flatness-rails.rst``). VB1's resistance now mostly
  cancels the chain's own 1.01 dB of self-heating loss below 10 MHz, and the VCCR loop's
  peak near 35 MHz sets the ff_hot figure.
* The VB1 replica is built from Nx 2 instances (now six, at twice Q1's current), because
  eight Nx 1 instances lost the operating point at ff_hot (see the failure note).
* The largest Vce over the op bench's transients is 1.617 V at tt and 1.575 V.
* Power is 34.1 mW at tt, so about 11 to 16 mW of the planned budget is still unspent.

Wire loads
----------

The wire load estimates of the four core nodes (B1, X1, BA and X2) must not be in
``cells/core.sp``, because LVS refuses ideal elements and the extracted netlist carries
its own. They are only added in a working copy while the schematic is sized. Stage B's
estimates (its base and X3) sit beside its instance in ``cells/chapip.sp``, since
``gain_stage`` is shared with stage A, and the follower keeps its own in ``cells/out_ef.sp``.
