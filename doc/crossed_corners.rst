Crossed corners
===============

The locked corners move process, passives, supply and temperature together. The
specification's ranges also allow them to cross, so each block's shortest bench was run
once at the crossings below, outside CI: ac for the chain blocks (core, gain_stage,
out_ef), stab and pwdn for the bias. The run is ``make crossed`` (``signoff sim
sweeps/crossed.toml ac stab pwdn --samples 0``), on 2026-12-20 at commit 8135a2a, with
bias version 2 after its released headers, VB1 at 10 mA and the faster VCCR loop, the chain
after the crossed-corner refit below, all schematic (no layout, and the core's wiring left
out). ac prints each figure at 0, 60 and 110 uA; the table gives the range.

======================= ============== ========== ============ =========== ========== ======= ======= =========== ========
Corner                  zt dBOhm       bw GHz     peaking dB   flat_db     trim kHz   pm deg  gm dB   pwdn idd uA bases mV
======================= ============== ========== ============ =========== ========== ======= ======= =========== ========
ff, bcs, 0 C, 1.425 V   55.16 - 55.79  28.3, 28.4 1.24 - 1.28  1.14, 1.16  87.7, 98.4 73.9    22.5    0.006       19.5
ss, wcs, 85 C, 1.575 V  54.02 - 54.55  21.8, 22.0 0.14         0.71, 0.75  32.3, 40.6 67.1    20.8    0.023       27.2
ss, bcs, 0 C, 1.425 V   50.97 - 51.55  25.3, 25.4 0.41 - 0.43  0.76, 0.82  39.5, 47.7 72.2    22.0    0.005       23.8
ff, wcs, 85 C, 1.575 V  57.74 - 58.29  25.7, 25.8 0.10         1.26, 1.33  65.4, 78.8 69.6    22.0    0.147       23.0
tt, wcs, 85 C, 1.425 V  55.02 - 55.61  23.7, 23.8 0.13         0.61, 0.66  36.7, 42.0 77.3    23.0    0.050       28.3
tt, bcs, 0 C, 1.575 V   no op          no op      no op        no op       no op      68.0    20.9    no op       no op
sf, 27 C, 1.5 V         54.63 - 55.21  25.7, 25.7 0.10         0.89, 0.96  57.9, 71.0 68.7    20.6    0.008       23.1
fs, 27 C, 1.5 V         54.57 - 55.16  25.6, 25.7 0.12         0.78, 0.86  48.8, 60.7 70.0    21.9    0.007       21.2
======================= ============== ========== ============ =========== ========== ======= ======= =========== ========

bw, flat_db and the trim corner (lf_corner_khz) give the lowest and highest of the three
lights, pm and gm the worst loop, and the last column the highest HBT base in power-down
(limit 50 mV).

Every binding row that these benches measure is met where they ran: zt at least
50.97 dBOhm (limit 50), bw at least 21.8 GHz (17), peaking at most 1.28 dB (2), loops at
least 67.1 degrees and 20.6 dB, power-down current at most 0.147 uA (10). Of the project
rows, the trim corner reaches 98.4 kHz at the fast cold crossing, within its 100 kHz by
little, and flat_db misses its 1 dB at the two fast crossings (1.16 and 1.33 dB), as it
does at ff_hot. At tt with bcs passives, 0 C and 1.575 V the ac and pwdn runs found no
operating point (the delta-Vbe core's XQ1 in the last, transient, attempt), the convergence
problem of ``doc/failures/core-ff-hot-op.rst``; that crossing had every figure in the run
before the bias changes (44cc5f2: zt 53.82 to 54.41 dBOhm, bw 27.0 GHz, peaking 0.95 dB).

What failed
-----------

* In the first run of ``make crossed``, before the refit, peaking reached 2.14 to 2.22 dB
  with fast transistors and fast passives at 0 C and 1.425 V, over the 2 dB limit, with
  the coils fitted at the four locked corners only. Cold, the fast HBTs' fT is higher
  still, and X1's network peaked by 4.2 dB on its own at 26 GHz where the input node no
  longer covered it.
* In that run Zt fell to 49.75 dBOhm with slow transistors and fast passives at 0 C and
  1.425 V. The bias holds gm times R, but R_T, the HBTs' own emitter resistance and the
  follower's loss do not follow low rppd, so this crossing sits about 2 dB below ss_cold.
* In that run there was no operating point at ss 85 C 1.575 V (ac, stab), ff with wcs
  passives 85 C 1.575 V (ac, stab, pwdn) and fs (ac). With the trim source resistors of
  ``doc/failures/bias-trim-range.rst`` every one of those has an operating point. In the
  run at 44cc5f2 stab at sf had none, and in the run above ac and pwdn at tt, bcs, 0 C,
  1.575 V have none: which run fails moves with every change of the bias.

How the first two were mended
-----------------------------

Every coil, Rd1 and Rd2 of X3 and the follower's pull-down were fitted together on four
cases: ss_hot at 110 uA and its mismatch sample 9 at 110 uA (Q1 high, the lowest
bandwidth of the ten) with the extracted core, and the two crossings dark. Each step took
the sensitivities of bandwidth, Zt and peaking to every value and moved all of them to
the best common margin over 19 GHz at ss_hot, 17.6 GHz in sample 9, 1.8 dB of peaking and
50.5 dBOhm at the crossing. The values are in ``cells/chapip.sp`` and ``cells/out_ef.sp``.

The loads of X3 went from 166 Ohm each to 130 Ohm (Rd1) and 505 Ohm (Rd2), which gives
stage B about 1.9 dB more gain, and the follower's pull-down from 150 Ohm to 1.2 kOhm,
which loses less signal at its emitter and loads X3 less. The coils of X1 and X2 moved
from Ld1 and Ld2 towards Ls1, and L_T went down, so the cold fast corner peaks less.
Two attempts before this one failed (``doc/failures/chain-crossed-load-only.rst`` and
``doc/failures/chain-crossed-mismatch-sample.rst``).

The locked corners keep their rows with margin. The table gives the ac bench with the
extracted core, ``signoff sim signoff/chapip.toml ac --corner C --samples 0``, on
2026-12-20, before and after the refit, as the range over 0, 60 and 110 uA. ff_hot now has
an operating point at all three lights in the ac bench.

========= ============== ============== ============== ============== ========== ==========
Corner    zt before      zt after       bw before      bw after       pk before  pk after
========= ============== ============== ============== ============== ========== ==========
tt        53.26 - 53.92  54.61 - 55.26  28.92 - 29.29  25.23 - 25.33  0.15       0.12
ss_cold   51.95 - 52.79  53.39 - 54.22  21.88 - 22.30  22.64 - 22.82  0.18       0.16
ss_hot    51.77 - 52.43  53.12 - 53.78  19.57 - 19.92  20.92 - 21.14  0.21       0.18
ff_hot    54.34 - 54.83  55.59 - 56.06  35.21 - 35.62  27.13 - 27.24  1.43 - 1.49 0.89 - 0.94
========= ============== ============== ============== ============== ========== ==========

Before the refit ff_hot had no figure at 60 uA, so its range covers 0 and 110 uA.

Ten mismatch samples (``signoff sim signoff/chapip.toml ac --corner C``, every sample at
all three lights) gave 18.79 to 21.63 GHz and 52.46 to 54.65 dBOhm at ss_hot, against
17.45 to 20.91 GHz and 51.04 to 53.34 dBOhm before, and 21.63 to 23.14 GHz and 52.52 to
55.48 dBOhm at ss_cold.

The refit costs what follows. Bandwidth at tt and ff_hot is lower, because the fit spends
the fast corners' room on peaking margin. The follower now runs at about 3.2 mA at tt,
nearly all of it the load's, so ``i_qf_ma`` in the ac and op benches reads about 1.7 mA high
until the harness's pull-down replica takes the new geometry (w 1 um, l 4.35 um). The 36 Ohm
collector resistor keeps QF's collector drop at 115 to 140 mV as before, and cost 0.75 GHz
at ss_hot through QF's Cmu. flat_db at ss_hot is 1.94 to 2.04 dB (1.82 to 1.96 before).

The runs without an operating point and the flat_db misses stand in ``signoff/pending``
under crossed-corners. The locked corners' figures above replace none of the limits.
