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

The benches run these cases that a user of the chip meets: the stated input range of 0 to
110 uA of average photocurrent, any length of power-down, light that changes while the chip
sleeps, and an eye at the top of the input range. They do not change the light while the
chip is enabled, and the wake cases end 1 us after PWDN falls (DR-44). Where a bench has
several cases it prints each figure once a case, and every printed value is judged by its
row.

=========== ================================================================== =======================
Bench       Run                                                                Figures, each case
=========== ================================================================== =======================
ac          AC 100 Hz to 100 GHz at 100 points a decade, at 0, 60 and 110 uA   zt_dbohm, bw_ghz,
                                                                               peaking_db, flat_db,
                                                                               zt_lf_db, gd_ripple_ps,
                                                                               lf_corner_khz, stage
                                                                               currents, vout_v
noise       AC and .noise at the load, 10 kHz to 200 GHz, at 0, 60, 110 uA     in_avg_pa
sparam      AC into OUT from a 50 Ohm port, load model removed, unlit          s22_db
power       300 ns transient, enabled and unlit, mean of the last 50 ns       p_mw
pwdn        power-down operating point unlit and at 110 uA; 20 ns enabled,     idd_ua, vbase_max_mv
            then 500 ns with PWDN high
op          PRBS7 eye at 110 uA average; 200 ns unlit and at 110 uA; the four  vce_max_v (once, over
            wake cases and a 40 ns power-down pulse                            all), bias_headroom_mv
wake        four cases, each ending 1 us after PWDN falls (below)              t_ns, live_err_pct
eye         PRBS7 at 25 Gb/s, 100 uApp at 60 uA and at 110 uA average          height_mv, width_ps
=========== ================================================================== =======================

zt_dbohm is the mean of the response in dB over 0.5 to 2 GHz (weighted linearly in
frequency), and bw_ghz the first frequency above 2 GHz where it falls 3 dB below that.
peaking_db is the highest dB from 0.5 GHz up less the midband, and never below zero.
flat_db is the largest deviation from the midband between 1 MHz and 0.5 GHz, where a rail
impedance or self-heating shapes the response below the band that peaking judges.
zt_lf_db is the response at 10 MHz less the midband. lf_corner_khz is the highest frequency
below 0.5 GHz where the response falls 3 dB below the midband, which a trim of the chain's
DC point sets; a response that stays within 3 dB down to 100 Hz reports 0.1 kHz, an upper
bound.

in_avg_pa follows equation (11) of "A 40-Gb/s Transimpedance Amplifier in 0.18-um CMOS
Technology" (Section VI). The output noise density squared is integrated from 10 MHz to
twice the bandwidth, and the root of that is divided by the midband transimpedance (linear)
and by the root of the bandwidth. The midband and bandwidth come from the AC run in the
same deck, by the definitions above.

In the op bench the HBT list gives collector and emitter nodes, and vce_max_v is the largest
Vce of any listed HBT at any time point of any of its runs. The bias HBTs are also listed by
collector and base (300 mV less Vbc), and the bias MOS by device path (Vds less vdss from the
PSP model), at the end of the settled runs. Switches are left out of the MOS list. While no
bias device is listed the bench prints no bias_headroom_mv, so its row fails as not
measured. The base nodes that pwdn checks are listed at the top of its control block.

The eye bench starts each case from the operating point at its pattern average and drives
linear 12 ps edges (0 to 100%), 10 and 110 uA in the first case and 60 and 160 uA in the
second. The pattern comes from ``benches/prbs7.py`` (x^7 + x^6 + 1, seed 0x7F), which writes
``prbs7_pwl.inc``. Each bit of the two judged periods is sampled at a phase searched over
7 UI on a 0.25 ps grid, for either polarity, with the sent bit known. height_mv is the
largest inner opening (lowest one less highest zero), and width_ps is the width of the
region around that phase where the eye stays open at the middle of that opening.

Wake-up
~~~~~~~

``benches/wake_cases.inc`` holds the cases. The wake bench runs the first four, and the op
bench runs all five and reads every HBT's Vce over the whole of each, power-down entry
included:

============ =================================================================================
Case         Run
============ =================================================================================
short        enabled and unlit, PWDN high from 10 ns to 510 ns
unbounded    from the power-down operating point, which is the state after a power-down of
             any length (every held node at its leakage value), PWDN falls at 20 ns
dark_to_lit  enabled and unlit, PWDN high from 10 to 510 ns, the light steps to 110 uA at 260 ns
lit_to_dark  enabled at 110 uA, PWDN high from 10 to 510 ns, the light steps to 0 at 260 ns
pulse        enabled and unlit, PWDN high from 10 to 50 ns (op only)
============ =================================================================================

Each case runs until 1 us after PWDN falls. The wake bench computes the live operating points
unlit and at 110 uA in the same deck, and t_ns is the time from the fall of PWDN to the last
exit of OUT from 10 mV and of the supply current from 2% of the live point at the case's
final light. A chip that settles somewhere else never enters that band, and its t_ns is the
whole 1000 ns. live_err_pct is the largest stage-current error at the end against the live
point. A case whose supply current at the fall of PWDN is above 10% of the live one had no
power-down to wake from, and the bench prints nothing.

Sweeps outside CI
~~~~~~~~~~~~~~~~~

``make crossed`` runs the chain blocks' shortest bench (ac) and the bias's (stab, pwdn) at the
crossed corners of ``sweeps/crossed.toml``, and ``make overload`` runs
``benches/overload.sp`` (one PRBS7 period of warm-up and two judged, with the chain's Vce over
the whole run) at 1.575 V over a range of OMA and average photocurrent. Their results are in
``doc/crossed_corners.rst`` and ``doc/overload.rst``.

Post-processing
---------------

``benches/figures.py`` computes the ac figures, in_avg_pa (noise), t_ns and live_err_pct
(wake), and height_mv and width_ps (eye and overload). It
runs as the post script of its bench, reads the files that the deck wrote with wrdata in
``$SIGNOFF_DIR``, and exits non-zero without printing a figure when a file is missing, has
other columns than expected, or holds a value that is not a finite number. In the decks,
every meas and let starts from a sentinel of 1e99, because ngspice keeps the old value
when one fails, and a sentinel that survives stops the run with ``quit 1``.

``tests/test_figures.py`` checks each measurement against a signal with a known answer
(a single pole, a pure delay, a shelf, white noise, exponential settling, a wake-up to the
wrong point, trapezoid NRZ with inter-symbol interference and late rising edges), worst-case
picks in both orders, and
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

Operating points
----------------

ngspice starts every operating point from scratch, the one inside an ac, noise or stab run
too, and the kit's HBT self-heating makes that search fragile (``doc/failures/core-ff-hot-op.rst``).
The chain's cells give their HBTs' thermal nodes a nodeset at ambient, and ``harness.sp``
and ``stab.sp`` do the same for the extracted core's X9 to X20. A nodeset only seeds the
first iterations. The op bench runs with gmin at its default of 1e-12, the others with the
1e-10 of ``signoff/chapip.toml``. The stab bench holds the harness's own chip in power-down
and breaks its loops in a copy of the top level, which a test keeps equal to
``cells/chapip.sp``.
