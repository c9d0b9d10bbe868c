Rails kept the response off its midband below 0.5 GHz
=====================================================

Seen in the ac bench (``signoff sim signoff/chapip.toml ac --corner C --samples 0``, core
extracted, bias schematic) with the bias of version 2: flat_db was 1.59 to 1.60 dB at tt,
1.84 to 1.88 at ss_cold, 1.93 to 2.03 at ss_hot and 1.47 to 1.49 at ff_hot, against the
1 dB of the flatness row. The response sat about 1.6 dB above the midband from 1 to 3 MHz
at tt and fell to 0.7 dB below it at 14 MHz.

Cause. Two rails, on top of the chain's own self-heating loss
(``chain-self-heating-lf.rst``). A scratch copy of the ac deck at tt, dark, with a test
current into each rail gave these impedances:

.. list-table::
   :header-rows: 1

   * - Rail
     - 100 kHz
     - 1 MHz
     - 14 MHz
     - 100 MHz
   * - VB1
     - 17.9 Ohm
     - 17.9 Ohm
     - 17.0 Ohm
     - 8.7 Ohm
   * - VCCR
     - 0.4 Ohm
     - 3.3 Ohm
     - 27.5 Ohm (peak)
     - 7.0 Ohm

The photocurrent flows through R_T and then VB1, so VB1's resistance adds to R_T below the
corner of its 150 pF and lifts the response by 20 log(1 + Z/50), 2.7 dB at 18 Ohm. The
signal currents of Q1 and stage A flow through VCCR, and its inductive rise and peak cut a
notch near 14 MHz. In the same scratch deck, 1 F on every rail gave flat_db 1.03 (the chain
alone), 1 F on VCCR only gave 2.03, and 1 F on VB1 only gave 3.15, with the response 3.1 dB
below the midband at 13 MHz. The two rails partly cancelled, so neither could be fixed
alone.

Attempts
--------

Each line is the ac bench at the corner named (flat_db at 0, 60 and 110 uA) unless it says
scratch. Scratch runs are copies of the tt or ff_hot ac deck, dark, with ideal parts added
to the rails, and serve only to choose sizes.

1. VB1 replica at twice Q1's size, 10 mA (six Nx=2 instances, rppd 132u/1u, feed doubled).
   VB1 fell to 9 Ohm. tt 1.82, 1.87, 1.88 (the VCCR notch, -1.9 dB at 13 MHz, now set
   the figure), ss_hot 0.89, 0.87, 0.82. Kept.
2. Scratch, more VCCR capacitance: 400 pF or 1 nF moved the notch down and turned it into a
   lift (1.71 and 1.91 at tt with the old VB1). A damper of 1 nF in 30 Ohm with VB1 at
   9 Ohm gave 0.78, but 1 nF is 0.67 mm2 of MIM. Dropped.
3. Scratch, error-pair tail at 240 uA instead of 60 uA. The peak moved from 14 to 22 MHz
   but stayed at 29 Ohm, 1.79 at tt with VB1 at 9 Ohm. Not enough alone.
4. Scratch, 1 kOhm in series with the pass gate's 10 pF (a zero near 16 MHz), with the
   240 uA tail: VCCR at most 20 Ohm near 30 MHz, 0.83 at tt. With a damper of 100 or
   200 pF in 45 Ohm as well: 0.62 and 0.60.
5. Items 1 and 4 with a damper of 200 pF in 45 Ohm, in the cell. tt 0.60, 0.58, 0.56,
   ss_cold 0.76, 0.72, 0.70, ss_hot 0.78, 0.75, 0.73, ff_hot 0.65, 0.66, 0.66. The stab
   bench found no operating point at tt, and splitting the 11700u feed into two 5850u
   devices brought it back (the same circuit, a different Newton path in ngspice). The wake
   bench (``signoff sim signoff/chapip.toml wake --corner tt --samples 0``) then gave a
   short-case t_ns of 122 ns at tt against 48 ns before. Dropped, see below.
6. As 5 with a damper of 100 pF: tt 0.59 to 0.62, ff_hot 0.86 to 0.87, but the short
   wake-up took 98 ns at tt and 135 ns at ss_cold. Dropped.
7. Items 1 and 4 without a damper. The stab bench again found no operating point at tt,
   and a nodeset of the replica's thermal nodes at ambient (as ``tia_in`` has for Q1)
   brought it back. This is the cell.
8. As 7 with the 1 kOhm zero but the tail at 60 uA or 120 uA, to win back the wake-up time
   that item 7 costs at ff_hot (below). With 120 uA the short wake-up at ff_hot still took
   71.4 ns, and flat_db was 0.97 to 1.05 at tt and 1.31 to 1.34 at ff_hot. With 60 uA the
   wake-up took 35.3 ns, but a scratch run at tt with that loop gave 1.20. Dropped.
   The same check with the VB1 change alone gave 36.1 ns, and with the 240 uA tail but no
   zero 73.9 ns, so the faster pair, not VB1 or the zero, costs the wake-up time.

Why no damper. Until ENL the amplifier is cut off from the pass gate, so the pass device
charges VCCR at its held current and nothing regulates it. Every picofarad on VCCR delays
stage A by about 0.14 ns at 8 mA, and stage B's trim then chases a late VCCR. A switched
damper that keeps its charge through power-down was tried in a scratch wake deck at tt. VCCR
came up early, but OUT then sat 36 to 19 mV low from 50 to 70 ns, probably because the
damper lost part of its charge while PDS rose.

Result
------

The cell (item 7), ac bench at every corner (flat_db at 0, 60 and 110 uA):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
     - lf_corner_khz after (before)
   * - tt
     - 1.60, 1.60, 1.59
     - 0.83, 0.88, 0.91
     - 54.1 to 66.5 (42.5 to 53.3)
   * - ss_cold
     - 1.88, 1.86, 1.84
     - 0.82, 0.78, 0.76
     - 30.4 to 40.7 (23.9 to 32.7)
   * - ss_hot
     - 2.03, 2.00, 1.93
     - 0.83, 0.80, 0.77
     - 28.5 to 30.8 (20.4 to 23.9)
   * - ff_hot
     - 1.47, 1.48, 1.49
     - 1.23, 1.21, 1.19
     - 91.8 to 96.4 (71.9 to 76.7)

The other benches, on the cell (``signoff sim signoff/chapip.toml BENCH --corner C
--samples 0``), against the same runs before:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - stab, VCCR loop, pm and gm at tt
     - 70.8 deg, 25.6 dB
     - 69.5 deg, 21.4 dB
   * - stab, VCCR loop, pm and gm at ss_cold
     - 70.4 deg, 25.4 dB (README, last whole run)
     - 70.2 deg, 21.5 dB
   * - stab, VCCR loop, pm and gm at ss_hot and ff_hot
     - not run
     - 76.2 deg, 22.6 dB and 72.6 deg, 22.4 dB
   * - stab, trim loop, pm and gm at tt
     - 90.9 deg, 44.3 dB
     - 91.2 deg, 42.4 dB
   * - noise, in_avg_pa at tt
     - 26.74 to 27.05
     - 27.36 to 27.68
   * - noise, in_avg_pa at ff_hot
     - 31.25 to 31.56
     - 31.77 to 32.14
   * - noise, vb1_noise_nv at tt and ff_hot
     - 0.97 and 1.11
     - 0.82 and 0.88
   * - wake, short case t_ns at tt, ss_cold, ss_hot, ff_hot
     - 48.1 (README), 66.0, not run, 32.6
     - 55.3, 79.2, 62.4, 71.7
   * - pwdn, idd_ua at ff_hot
     - 0.071 to 0.114
     - 0.079 to 0.123
   * - power, p_mw at tt
     - 30.6 (README)
     - 38.2

The VCCR crossover at tt moved from 7.2 to 19.7 MHz. The VB1 change alone leaves in_avg_pa
at tt where it was (26.73 to 27.01) and lowers vb1_noise_nv, so the rise of in_avg comes
from the faster VCCR loop, probably because it passes the reference's noise to VCCR up to
its crossover.
The MIM area is unchanged, because the 10 pF on the pass gate is only returned through the
new 1 kOhm and no damper stayed in the cell.

Not fixed at ff_hot. There the regulator's loop is fastest, VCCR peaks near 35 MHz, and the
response sits 1.23 dB below the midband there (dark). A damper fixes it (item 6) but costs
the wake-up time, and a faster pair (480 uA) or another zero resistor (0.5 or 2 kOhm) left
the scratch figure at 1.18 to 1.52. The VCCR loop needs a real resistive output above its
crossover without more charge on VCCR before ENL, for example a damper that is precharged in
power-down.

The trim corner rose at every corner, because VB1 no longer props up the response between
0.1 and 1 MHz, and at ff_hot it is now 96.4 kHz against the 100 kHz of its row.

Not run on the cell: op (bias headroom and Vce), eye, startup, sparam and the mismatch
samples of ac. The faster pair takes more headroom on its tail, so bias_headroom_all at the
hot corners needs the op bench before this version is relied on.
