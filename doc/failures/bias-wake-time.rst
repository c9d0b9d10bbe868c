Wake-up took 204 ns
===================

Seen in the wake bench at tt (schematic): t_ns is 204 against the specification's 100 ns.
This is not fixed in the cell.

Cause. The delay is a chain of slow steps, each measured in a scratch transient of the same
bench at tt, with times from the fall of PWDN:

* PWDN reaches the cell through 1 kOhm and drives the 3000u header gate directly, so the core
  only starts after about 15 ns, and PG is within 5 mV of its final value at 53 ns.
* NB and PG2 wait for the 60 uA NMOS line to charge about 450 um2 of gate, so PG2 is within
  5 mV at 63 ns.
* VB1 is charged through REFB (10 pF) and a 600 uA pull-up into 30 pF, and is within 1 mV at
  123 ns.
* The VCCR pass gate (4000u/0.45u) is slewed by the 60 uA tail of the error pair, so VCCR
  only starts to rise near 100 ns, overshoots to 1.27 V and is within 2 mV at 208 ns.

Earlier attempts
----------------

A buffered power-down drive, short NMOS lines and shunt regulators with a wake-up boost on
both rails brought t_ns to 111 to 166 ns over the corners in scratch runs, but that version
broke the start-up and noise rows and is not in the cell. Its limits were the settling of the
REFB filter (which fixes the VB1 noise budget and the wake time against each other), a slow
offset trim that the boost overshoot winds up, and operating points that stopped converging
at ss_cold after small changes.

Held references
---------------

The next versions drop the boosts. Every figure below is from the schematic, run with the
project's bench decks on scratch copies of the cell.

.. list-table::
   :header-rows: 1

   * - Version
     - Change
     - Result
     - Why it fell short
   * - A
     - VB1 from a diode replica of Q1 on a held feed, VCCR pass gate and REF held on their own
       capacitance through power-down
     - wake bench at tt failed with a 2.55% stage-current error
     - the hold switches opened after REF and PG2 had started to collapse (see
       ``bias-hold-race.rst``)
   * - B
     - REF no longer held, the regulator's amplifier kept off GP until a late enable (ENL)
     - t_ns 93.7 at tt, 118 at ss_cold, 74.8 at ff_hot
     - at ss_cold the amplifier joined late and kicked VCCR, and larger hold switches, tried
       next, left the feed gate drifting (see ``bias-hold-switch-well.rst``)
   * - C
     - core shut down from a delayed copy of PWDN (ENS), ENL reset at once by PWDN, hold
       switches with the PMOS well on the held side, trim gated by ENL
     - t_ns 91.6 (tt), 70.0 (ss_cold), 56.2 (ss_hot), 38.3 (ff_hot), wake_live 0.15 to 1.86%
     - 8 ns of margin at tt, where the regulator's amplifier joins GP at ENL with its output at
       a rail and lifts VCCR by about 9 mV for 10 ns
   * - D
     - C with 10 pF of MIM on the pass gate GP
     - t_ns 52.1 (tt), 68.6 (ss_cold), 57.1 (ss_hot), 36.9 (ff_hot), wake_live 0.17 to 1.91%
     - meets the row, but is not in the cell (see below)

Version D was run with ``signoff sim signoff/chapip.toml BENCH --corner
tt,ss_cold,ss_hot,ff_hot --samples 0`` on a copy of the project holding that version, for
every bench, and with ``--samples 10`` at tt for the mismatch rows. It also met bw (17.1 GHz
at ss_cold), noise (28.1 pA/rtHz at ss_hot) and vce_max (1.27 V), raised the worst phase
margin from 49.3 to 67.4 degrees, and kept every other row that the cell meets. It is not in
the cell because it needs new bias device lists in the op and pwdn benches and a new planted
fault at the same time, and because some figures moved the wrong way within their limits: zt
at ss_hot fell from 51.1 to 50.4 dBOhm, peaking at ff_hot rose from 0.96 to 1.55 dB, the bias
headroom at ss_cold fell from 81 to 44 mV and the supply power rose from 28.6 to 33.7 mW.
startup_live stayed unmet at ss_cold (2.1%) and ss_hot (3.8%), and wake_live at ss_cold is
close to its limit (see ``bias-reconnect-charge.rst``).
