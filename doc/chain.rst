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
     - eight Nx 1
     - 5.0 mA
     - Re1 6.6 Ohm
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
     - Rd1 166 Ohm and Rd2 of the follower 166 Ohm, on VCCS
   * - follower, QF
     - four Nx 2
     - 5.6 mA
     - 150 Ohm pull-down and the 50 Ohm back-termination
     - 20 Ohm to VCC

Each Nx 1 instance has 28.5 Ohm of internal emitter resistance, so the six instances of a
gain stage add 4.75 Ohm to its Re and eight add 3.6 Ohm to Re1. Q1's eight Nx 1 instances
have the emitter area of the VB1 replica's four Nx 2 instances, so the replica still sets
Q1's current.

DC levels
---------

The trim holds QB's emitter drop at DREF (50 uA in 60 times Re). VCCR then settles where
stage A's Vbe, emitter drop and X1's load drop add up to stage B's Vbe, emitter drop and
X2's load drop. Both sums are about 0.29 V at tt, and they must stay equal when any of the
drops changes. An error of stage 1 reaches QA's current through the trim loop with a gain
of RL2 over RL2 minus QA's emitter resistance, so stage A has the smaller emitter drop.

The table holds the DC targets at tt, dark, from ``signoff sim signoff/chapip.toml ac
--corner tt --samples 0`` and the same operating point printed node by node (schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target at tt
   * - Q1, QA, QB, QF current
     - 4.96, 3.28, 3.35, 5.60 mA
   * - emitter drops (e1, ea, SENSE, QF emitter)
     - 33, 43, 67, 335 mV
   * - load drops (X1, X2 below VCCR, X3 below VCCS, QF collector below VCC)
     - 264, 252, 284, 112 mV
   * - VB1, VCCR, VCCS
     - 0.887, 1.153, 1.476 V
   * - X1, X2, X3, OUT
     - 0.889, 0.901, 1.191, 0.168 V
   * - DREF
     - 67 mV

With 110 uA of average photocurrent Q1's base rises by R_T times the current, Q1 runs
about 9% higher and the trim lifts VCCR by about 38 mV. The highest VCCR met was 1.245 V
at ff_hot with 110 uA.

Results
-------

Figures from the schematic with the estimated wire loads, dark unless a photocurrent is
given. ``ac`` and ``noise`` come from ``signoff sim signoff/chapip.toml BENCH --corner C
--samples 0``. The 110 uA columns, and the noise at 60 and 110 uA, come from copies of the
ac and noise decks with the DC of Ipd set, run the same way.

.. list-table::
   :header-rows: 1

   * - Corner
     - zt_dbohm
     - bw_ghz
     - peaking_db
     - zt_dbohm, 110 uA
     - bw_ghz, 110 uA
   * - tt
     - 53.28
     - 27.77
     - 0.15
     - 53.91
     - 27.38
   * - ss_cold
     - 52.00
     - 20.67
     - 0.18
     - 52.83
     - 20.25
   * - ss_hot
     - 51.66
     - 18.76
     - 0.21
     - 52.32
     - 18.44
   * - ff_hot
     - 54.25
     - 34.30
     - 1.31
     - 54.71
     - 33.91

Noise at ss_hot is 29.1, 29.0 and 28.8 pA/rtHz at 0, 60 and 110 uA, and 25.4 pA/rtHz at
ss_cold dark. ``signoff sim signoff/chapip.toml power --corner tt --samples 0`` gives
34.1 mW. The op bench (``signoff sim signoff/chapip.toml op --corner C --samples 0``)
gives a largest Vce of 1.18 V at 1.575 V, lit and unlit. It still reads QF's Vce from VCC,
which overstates it by the 112 mV of the collector resistor.

Ten mismatch samples (``signoff sim signoff/chapip.toml ac --corner C``) gave 16.92 to
20.66 GHz and 51.71 to 53.87 dBOhm at ss_cold (one sample below 17 GHz), and 15.33 to
18.76 GHz and 51.46 to 53.27 dBOhm at ss_hot in nine samples (three below 17 GHz). The
tenth sample at ss_hot lost its low corner below the start of the sweep. Note that the
kit's resistor mismatch is not centred, so the samples read Zt high and bandwidth low.
The stage currents still spread by a sigma of about 10 to 14%, which this chain does not
yet meet.

Coils
-----

The coils were fitted together for the widest bandwidth at ss_hot with at most 1.3 dB of
peaking at ff_hot, with the series resistance and end capacitance of every coil in the
chain and the bias in place. ``cells/chapip.sp`` gives each coil as a fraction of its
start value (1.50, 0.86 and 0.80 times R^2 Cd for Ld2, Ls1 and Ld1). Cd there is the
collector capacitance of the ``npn13g2_ss_hot`` table at the stage's current, plus the
wire estimate and the ends of the coils on that node.

The fast corner sets the coils. It has 10% less resistance (bcs), faster devices and, with
the present bias, about 1.4 times the stage currents of ss_hot, so a coil that gives a flat
response at ss_hot peaks by 3.7 dB at ff_hot. The slow corners are left almost free of
peaking (0.2 dB). A bias that holds the stage currents at ff_hot nearer their targets
would let the coils grow and the slow-corner bandwidth with them.

Wire loads
----------

The wire load estimates of the four core nodes (B1, X1, BA and X2) sit in ``cells/core.sp``
and must be left out of the drawn view, because the extracted netlist carries its own.
Stage B's estimates (its base and X3) sit beside its instance in ``cells/chapip.sp``, since
``gain_stage`` is shared with stage A, and the follower keeps its own in ``cells/out_ef.sp``.
