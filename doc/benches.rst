Benches
=======

Every bench is a plain ngspice deck in ``benches/`` that includes ``harness.sp`` and
``cells/chapip.sp`` and prints its figures as ``name = number`` in the unit of its row.
The harness holds what surrounds the chip on the board and at the next chip:

* the photodiode model, 80 fF and 1 MOhm across the photocurrent source, fed to IN through
  20 Ohm (each bench places its own source from node 0 into ``pd``),
* the supply, {vdd} through 0.5 Ohm and 0.2 nH, with the 0 V source ``Vidd`` that reads
  the supply current,
* PWDN, driven through 1 kOhm with 50 ps edges at the times ``pwdn_rise`` and
  ``pwdn_fall`` that each bench sets,
* the load model ``la_load``, 50 Ohm of rppd and 50 fF of cap_cmim from OUT to VSS, which
  every bench places except sparam.

The harness also gives the stage currents in mA as the nodes ``i_q1``, ``i_qa``, ``i_qb``
and ``i_qf``. Each is the emitter-resistor voltage over a replica of that resistor which
carries exactly 1 mA, so it holds at every corner. The follower's current is its pull-down
current plus its current into the back-termination. The replicas copy the geometry of the
cells, so they must be changed with them.

Figures
-------

=========== ================================================================== =======================
Bench       Run                                                                Figures
=========== ================================================================== =======================
ac          AC 10 kHz to 100 GHz at 100 points a decade, at the unlit .op      zt_dbohm, bw_ghz,
                                                                               peaking_db, zt_lf_db,
                                                                               gd_ripple_ps, stage
                                                                               currents, vout_v
noise       AC and .noise at the load over the same sweep                      in_avg_pa
sparam      AC into OUT from a 50 Ohm port, load model removed, unlit          s22_db
power       300 ns transient, enabled and unlit, mean of the last 50 ns       p_mw
pwdn        20 ns enabled, then 500 ns with PWDN high                          idd_ua, vbase_max_mv
op          200 ns transient unlit, then 200 ns at 110 uA                      vce_max_v,
                                                                               bias_headroom_mv, stage
                                                                               currents and vout_v,
                                                                               the same with ``_lit``
wake        10 ns enabled, 500 ns powered down, 1 us after PWDN falls          t_ns, live_err_pct
eye         three PRBS7 periods at 25 Gb/s, one of warm-up, 0.5 ps steps       height_mv, width_ps
=========== ================================================================== =======================

zt_dbohm is the mean of the response in dB over 0.5 to 2 GHz (weighted linearly in
frequency), and bw_ghz the first frequency above 2 GHz where it falls 3 dB below that.
peaking_db is the highest dB from 0.5 GHz up less the midband, and never below zero.
zt_lf_db is the response at 10 MHz less the midband, which self-heating moves.

in_avg_pa follows equation (11) of "A 40-Gb/s Transimpedance Amplifier in 0.18-um CMOS
Technology" (Section VI). The output noise density squared is integrated from 10 MHz to
twice the bandwidth, and the root of that is divided by the midband transimpedance (linear)
and by the root of the bandwidth. The midband and bandwidth come from the AC run in the
same deck, by the definitions above.

In the op bench the HBT list gives collector and emitter nodes, the bias HBTs collector and
base nodes (300 mV less Vbc), and the bias MOS device paths (Vds less vdss from the PSP
model). Switches are left out of the MOS list. While no bias device is listed the bench
prints no bias_headroom_mv, so its row fails as not measured. The base nodes that pwdn
checks are listed at the top of its control block.

The eye bench starts from the operating point at 60 uA, the pattern average, and drives
10 and 110 uA with linear 12 ps edges (0 to 100%). The pattern comes from
``benches/prbs7.py`` (x^7 + x^6 + 1, seed 0x7F), which writes ``prbs7_pwl.inc``. Each bit of
the two judged periods is sampled at a phase searched over 7 UI on a 0.25 ps grid, for
either polarity, with the sent bit known. height_mv is the largest inner opening (lowest
one less highest zero), and width_ps is the width of the region around that phase where
the eye stays open at the middle of that opening.

wake takes the final output and supply current 1 us after PWDN falls, and t_ns is the
time from the fall to the last exit from 10 mV and 2% of them. A dead bias would pass
that, because its final values are dead too. The bench therefore also compares the final
stage currents with an op analysis in the same deck and prints no t_ns when any stage is
more than 2% away (live_err_pct), when any op stage current is below 0.1 mA, or when the
supply current at the fall is above 10% of the final value (no power-down happened).

Post-processing
---------------

``benches/figures.py`` computes the figures that ngspice's own meas cannot: gd_ripple_ps
and lf_corner_khz (ac, the low corner that the VCCR trim loop sets), in_avg_pa (noise), t_ns and live_err_pct (wake), height_mv and width_ps (eye). It
runs as the post script of its bench, reads the files that the deck wrote with wrdata in
``$SIGNOFF_DIR``, and exits non-zero without printing a figure when a file is missing, has
other columns than expected, or holds a value that is not a finite number. In the decks,
every meas and let starts from a sentinel of 1e99, because ngspice keeps the old value
when one fails, and a sentinel that survives stops the run with ``quit 1``.

``tests/test_figures.py`` checks each measurement against a signal with a known answer
(a single pole, a pure delay, white noise, exponential settling, trapezoid NRZ with
inter-symbol interference and late rising edges), worst-case picks in both orders, and
missing or garbled inputs from ``tests/cases/figures/``. Run it with
``python3 -m pytest -q tests/test_figures.py``.

Resistor noise
--------------

The kit's rppd, rsil and rhigh models make thermal noise in ``.noise``. A 1 kOhm strip of
each, fed by an ideal current source, gave within 0.2% of 4kTR for its own resistance at
1 GHz and 27 C (tt), in a single ngspice run of the resistors alone.

First run
---------

Each bench was run once with ``signoff sim signoff/chapip.toml BENCH --corner tt`` on the
schematic of the first-cut cells, and each post script was then run by hand on its run
folder (``SIGNOFF_DIR=build/signoff/chapip.sim.BENCH/spec/BENCH/tt python3
benches/figures.py BENCH``). The bias cell in that run was a stand-in made of ideal voltage
sources, which does not power down, so power, pwdn and wake did not describe the chip. The
figures of the present design, from a whole ``signoff run``, are in the README.
All 16 HBT instances carried current in the op run (1.2 mA each in Q1, 0.74 to 1.4 mA in
the others), 4 to 10 K above ambient by self-heating.

=================== ========== =====================================================
Figure              tt         Note
=================== ========== =====================================================
zt_dbohm            53.9
bw_ghz              28.1
peaking_db          0.004
gd_ripple_ps        2.44
zt_lf_db            -0.90
in_avg_pa           24.3       bias sources are noiseless
s22_db              -20.8
p_mw                8.6        VCCR and VCCS come from ideal sources, not from VCC
idd_ua              5755       the stand-in bias ignores PWDN
vce_max_v           1.236      1.311 at 1.575 V
height_mv           51.6
width_ps            39.8
t_ns                none       refused, no power-down happened
=================== ========== =====================================================
