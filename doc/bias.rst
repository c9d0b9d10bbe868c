Bias
====

The bias cell (``cells/bias.sp``) sets every stage current of the chain from a delta-Vbe PTAT
core, holds VB1 and VCCR with two closed loops each, switches VCCS for stage B and pulls all
three rails to VSS in power-down. Every MOS in it is sg13_hv, and every matched HBT pair is
built from separate npn13G2 instances.

Blocks
------

The cell is split into five subcircuits, so that the stab bench can open each loop at a port.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Contents
   * - bias_ctrl
     - PWDN EN VCC VSS
     - inverter that makes EN from PWDN
   * - bias_core
     - PWDN EN PG PG2 NB VCC VSS
     - 1:8 delta-Vbe core at 20 uA, start-up, the PG, PG2 and NB bias lines
   * - bias_vb1
     - PWDN EN PG2 OUT FB RFB VCC VSS
     - VB1 buffer: Q1 replica, coarse reference, fast shunt loop, 30 pF
   * - bias_reg
     - PWDN EN PG PG2 NB SENSE OUT FB VCC VSS
     - VCCR regulator: fast loop, held trim from SENSE, 200 pF
   * - bias_header
     - PWDN OUT VCC VSS
     - VCCS header and pull-down

PTAT core
---------

Q1 (one Nx=1 diode) and QN (eight Nx=1 instances) share a base, and a PMOS mirror forces
equal currents, so 2.7 kOhm of rppd carries Vt ln 8, 20 uA at 27 C. The sg13_hv PMOS needs
about 0.98 V of Vsg at 20 uA in a 40u/2u device at ss_cold, which would put QN's collector
0.35 V below its base. The mirror is therefore 50u/0.5u in ten fingers, deep in weak
inversion, and QN keeps 164 mV of margin at ss_cold.

The start-up mirrors the core current into 52 kOhm (node SU). While the core is off, SU is
low and a 4u/0.45u PMOS injects into the VBE node. Once the core runs, SU sits near 1 V and
the injector is off. PG only drives the core, the start-up sense and two small mirrors. A
300 uA copy (PG2) drives the large mirrors, because their gate charge on PG delayed the core
by 400 ns after power-down.

VB1 buffer
----------

A fast loop holds VB1 and a slow one makes it right. The fast loop is an npn pair with a
resistor tail (QA on REFB, QB on VB1) whose 1.5 kOhm load drives the base of a shunt npn
(QS) at VB1, with a 600 uA PMOS pull-up. It sinks the photocurrent through QS. A small PMOS
on the same node helps the pull-up while BS is low, which speeds up wake-up.

The reference REFB comes from a diode-connected replica unit through 4.7 kOhm, with 10 pF at
REFB. Four Q1 replica units (Nx=1, 80 uA each, 1/8 of Q1's density) see VB1 at their bases
and draw their current from REFB against a 320 uA PMOS source, so REFB moves until the
replica carries 16 times the core current. Each replica emitter carries an rsil part for Re1
and Q1's own resistance, and an rppd part (R1/4) for Vt ln 8, so the density offset follows
temperature. At tt this gives Q1 4.99 mA (scratch operating point on the schematic).

VCCR regulator
--------------

The fast loop is an NMOS pair comparing VCCR with REF, a PMOS mirror and a 4000u/0.45u PMOS
pass with 200 pF on VCCR. REF is a diode plus 80 uA in 3 kOhm plus the trim current. With no
trim current REF sits at 1.06 V (ss_cold) to 1.1 V (tt), which is the clamp that keeps the
regulator away from the dead state of the chain.

The trim compares SENSE (the top of stage B's emitter resistor) with 50 uA in 60 times that
resistor (rsil, the same width), through a degenerated PMOS pair. It charges C_T (8 pF),
which sits between TRIM and VTH. VTH is the gate of a diode that matches the trim PMOS, so
the trim current equals its mid-range value when C_T is empty, as it is at a cold start. In
power-down a transmission gate isolates C_T, and the trim state is kept for the next
wake-up. The trim amplifier's tail is fed from VCCR, so it stays off until the regulator is
up.

Faults of the plan fixed here
-----------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Fix
     - Covered by
   * - The regulator had a stable state at VCCR = 0 V, where every wake-up begins.
     - The polarity is the one that is stable at the intended point, and REF cannot go below
       1.06 to 1.1 V while enabled, above the false solution.
     - startup (live_err_pct), wake
   * - The regulator held stage B's emitter drop, which carries the signal, so it cancelled
       low-frequency data.
     - A fast voltage loop holds VCCR at REF and the drop only trims REF, with a loop
       crossover of 30 to 100 kHz (stab, trim loop). The trim state is held through
       power-down.
     - stab, ac (zt_lf_db)
   * - The start-up and wake-up rows passed with a dead chip, whose idd_ratio is 1.00.
     - The startup bench runs an op first and prints live_err_pct, the largest error of the
       Q1, QA, QB and QF currents against it, 2 us after the ramp and after the power-down
       cycle. It fails when any stage carries less than 0.5 mA at the op.
     - startup

Results
-------

All figures are from the schematic, run with ``signoff sim signoff/chapip.toml BENCH
--corner CORNER`` from the project root, with the cells in ``cells/`` as they stood when the
runs were made.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - stab pm_deg, worst loop
     - 51.9
     - 49.3
     - 56.3
     - 59.8
   * - stab gm_db, worst loop
     - 21.5
     - 20.5
     - 22.4
     - 24.1
   * - startup idd_ratio
     - 1.002
     - 1.012
     - 1.004
     - 1.012
   * - startup live_err_pct
     - 2.6
     - 15.0
     - 4.9
     - 13.9
   * - pwdn idd_ua
     -
     -
     -
     - 0.086

The worst phase margin at every corner is the fast VCCR loop. The ff_hot stab run was
repeated after a fix of the phase wrap in the bench, the other corners were not.

Open items
----------

* Wake-up. The wake bench gives 204 ns at tt (schematic) against the specification's 100 ns.
  In a scratch transient of the same bench at tt, PG2 is within 5 mV of its final value
  63 ns after PWDN falls, VB1 within 1 mV at 123 ns and VCCR within 2 mV at 208 ns, with VCCR
  overshooting to 1.27 V. See ``doc/failures/bias-wake-time.rst``.
* Rail impedance. In a scratch AC run at tt with a test current into each rail (schematic),
  VB1 shows 0.41 Ohm at 10 kHz, rising to 10 Ohm at 100 MHz and 12.9 Ohm at 316 MHz, and VCCR
  0.08 Ohm at 10 kHz, rising to 25 Ohm at 32 MHz. Both peaks shape the signal response. See
  ``doc/failures/bias-rail-impedance.rst``.
* Cold start. The trim must move from mid-range to the corner's value after the chain comes
  up, and at a crossover below 100 kHz 2 us is not enough: live_err_pct is 14 to 15 at
  ss_cold and ff_hot. idd_ratio passes all the same, because stage currents trade against
  each other.
* VB1 noise. A .noise run at tt (scratch deck, not a bench) gave 27 nV/rtHz at 10 MHz,
  8.4 nV/rtHz at 100 MHz and 2.2 nV/rtHz at 1 GHz at VB1, against 0.15 nV/rtHz above
  50 MHz. Most of the low-frequency part is the noise of the PG2 line. See
  ``doc/failures/bias-vb1-noise.rst``.
