Crossed corners
===============

The locked corners move process, passives, supply and temperature together. The
specification's ranges also allow them to cross, so each block's shortest bench was run
once at the crossings below, outside CI: ac for the chain blocks (core, gain_stage,
out_ef), stab and pwdn for the bias. The run is ``make crossed`` (``signoff sim
sweeps/crossed.toml ac stab pwdn --samples 0``), on 2026-12-20, with the cells as they are
now: bias version 2, the chain of ``doc/chain.rst``, all schematic (no layout, and the core's
wiring left out). ac prints each figure at 0, 60 and 110 uA; the table gives the range.

The ac columns are from the refit of the coils, the X3 loads and the follower's pull-down
that mends the first and third rows, run on 2026-12-20 on the schematic with ``signoff sim
sweeps/crossed.toml ac --samples 0 --out build/crossed --corner ff_cold_low``, the same with
``ss_bcs_cold_low``, and once more with ``--corner tt_wcs_hot_low,tt_bcs_cold_high,sf``.
The pm, gm and pwdn columns and the rows without an operating point are from the first run
and were not run again. The trim source resistors of the bias changed after these runs
(``doc/failures/bias-trim-range.rst``), and no crossing was run with them.

======================= ============== ========== ============ =========== ======= ======= ===========
Corner                  zt dBOhm       bw GHz     peaking dB   flat_db     pm deg  gm dB   pwdn idd uA
======================= ============== ========== ============ =========== ======= ======= ===========
ff, bcs, 0 C, 1.425 V   55.22 - 55.90  28.4, 28.5 1.32 - 1.36  1.23, 1.25  72.5    26.4    0.010
ss, wcs, 85 C, 1.575 V  no op          no op      no op        no op       no op   no op   0.024
ss, bcs, 0 C, 1.425 V   51.03 - 51.67  25.4, 25.5 0.49 - 0.51  1.86, 1.89  70.4    25.1    0.010
ff, wcs, 85 C, 1.575 V  no op          no op      no op        no op       no op   no op   no op
tt, wcs, 85 C, 1.425 V  55.07 - 55.72  23.8, 24.0 0.15         1.70, 1.79  73.1    26.7    0.044
tt, bcs, 0 C, 1.575 V   53.82 - 54.41  27.0, 27.1 0.92, 0.95   1.49, 1.49  68.8    24.6    0.011
sf, 27 C, 1.5 V         54.67 - 55.31  25.7, 25.8 0.11         1.59, 1.60  69.1    24.6    0.012
fs, 27 C, 1.5 V         no op          no op      no op        no op       69.4    25.3    0.011
======================= ============== ========== ============ =========== ======= ======= ===========

bw and flat_db give the lowest and highest of the three lights, pm and gm the worst loop.

Every power-down base stayed below 28.4 mV where the bench ran (limit 50 mV).

What failed
-----------

* Peaking reached 2.14 to 2.22 dB with fast transistors and fast passives at 0 C and
  1.425 V, over the 2 dB limit, with the coils fitted at the four locked corners only. Cold,
  the fast HBTs' fT is higher still, and X1's network peaked by 4.2 dB on its own at 26 GHz
  where the input node no longer covered it.
* Zt fell to 49.75 dBOhm with slow transistors and fast passives at 0 C and 1.425 V. The
  bias holds gm times R, but R_T, the HBTs' own emitter resistance and the follower's loss
  do not follow low rppd, so this crossing sits about 2 dB below ss_cold.
* No operating point at ss 85 C 1.575 V (ac, stab), ff with wcs passives 85 C 1.575 V (ac,
  stab, pwdn) and fs (ac). This is the convergence problem of
  ``doc/failures/core-ff-hot-op.rst``.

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
55.48 dBOhm at ss_cold. The kit's resistor mismatch is not centred, so samples read Zt high
and bandwidth low.

The refit costs what follows. Bandwidth at tt and ff_hot is lower, because the fit spends
the fast corners' room on peaking margin. The follower now runs at about 3.2 mA at tt,
nearly all of it the load's, so ``i_qf_ma`` in the ac and op benches reads about 1.7 mA high
until the harness's pull-down replica takes the new geometry (w 1 um, l 4.35 um). The 36 Ohm
collector resistor keeps QF's collector drop at 115 to 140 mV as before, and cost 0.75 GHz
at ss_hot through QF's Cmu. flat_db at ss_hot is 1.94 to 2.04 dB (1.82 to 1.96 before), and
the overload cases of ``doc/overload.rst`` were not run again.

The third item stands in ``signoff/pending`` under crossed-corners. The locked corners'
figures above replace none of the limits.
