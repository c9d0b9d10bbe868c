Design review
=============

The plan went through six reviews, each working concrete cases from the requirements and
the plan alone. The first (DR-1 to DR-11) came before any design work, and its fixes are in
the plan. The second (DR-12 to DR-14) worked its cases by hand, without simulation, during
the first cut. The third (DR-15 to DR-26) read the first cut and ran it outside CI at the
corners, under mismatch, with added wiring, with light, through long power-downs and in
overload. The fourth (DR-27 to DR-33) read the changed bias plan of version 3 before it was
designed, with hand calculations and a few scratch runs. The fifth (DR-34 to DR-41) read the
version 4 plan (version 2 with its three held nodes driven live, and a wake window with a
boosted feed, a boosted regulator tail and a fast trim pair), with scratch operating-point and
stability runs on schematic stand-ins of the changed regulator. It found that the plan does not close,
so version 4 was not built. The sixth (DR-42 and DR-43) read the built changes to version 2
(released headers with a VCCF rail, the QN cascode, VB1 at 10 mA, a faster VCCR loop) and
worked power-down entry and short power-down pulses in scratch transients on the schematic
bias with the extracted core. The table keeps each failing case,
how bad it was, what we did, and the bench or run of this project that shows it today. "Bench"
means the ngspice deck under ``benches/`` that ``signoff run signoff/chapip.toml`` runs at
every corner of the row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - VB1 as a diode replica of 70 to 160 Ohm carries R_T's return, so the input sees
       117 to 205 Ohm at 10 MHz, a 7 to 12 dB low-frequency shelf, and the PRBS average
       photocurrent moves VB1 by 8 mV with a 3 ns time constant.
     - blocks zt, peaking, eye
     - VB1 is a diode replica of Q1 (four Nx 2 units and a copy of Re1) on a 5 mA feed
       with 150 pF, resistive at about 15.5 Ohm with no peak, so the photocurrent moves it
       by 1.7 mV at 110 uA. The plan's closed-loop buffer below 5 Ohm was built first, and
       its output rose to 12.9 Ohm at 316 MHz and put a 1.2 dB bump into the response
       (doc/failures/bias-rail-impedance.rst). The 5 Ohm of the plan is not met.
     - ac (zt_lf_db, peaking_db), eye
   * - DR-2
     - Equal load drops of stage 1 and stage A contradicted the gain plan, putting X2 74 to
       137 mV low and QB at 0.4 to 1.4 mA.
     - blocks zt
     - Stages A and B use about 65 mV of whole emitter drop (18 Ohm plus the HBT's own
       3.6 Ohm at 3 mA), stage 1 and stage A drop about 250 mV each.
     - op and ac (stage currents i_q1_ma to i_qf_ma)
   * - DR-3
     - VCCR at ss_cold needed more than the 0.175 V of dropout left after the supply feed.
     - costs bias_headroom, blocks ss_cold
     - VCCR is about 1.15 V at tt with the degeneration above. The op bench's headroom
       figure at ss_cold includes the pass device.
     - op (bias_headroom_mv at ss_cold)
   * - DR-4
     - The follower's Vce reached 1.33 V at ff_hot unlit and 1.44 V lit at 110 uA.
     - costs vce_max
     - Stage B drops about 220 mV, QB and QF are Nx 8, and the op bench checks every HBT
       lit and unlit.
     - op (vce_max_v at 1.575 V, both cases)
   * - DR-5
     - An sparam bench with the load model left on OUT failed an ideal 50 Ohm output.
     - costs the S22 stretch row
     - The sparam bench removes the load model and drives OUT from a 50 Ohm port.
     - sparam
   * - DR-6
     - The delta-Vbe core is a positive loop that never crosses 0 dB, so a stability probe
       on it reads nonsense.
     - costs loop_pm, loop_gm
     - stab probes the negative-feedback loops only; the core is shown by startup.
     - stab, startup
   * - DR-7
     - The kit draws a 10% area error for every npn13G2 instance, so replicas put QB
       anywhere from 1.45 to 4.7 mA.
     - costs zt_mismatch
     - The regulator senses QB's own emitter. Q1, QA, QB and QF are each four separate
       Nx 2 instances; no device uses m.
     - ac at 10 samples (zt_mismatch, bw_mismatch, peaking_mismatch), stage currents
       printed
   * - DR-8
     - Coil start values assume Cg/Cd of 3, and the coil ends add 7.5 fF/nH, so the start
       values peak 5.5 dB.
     - costs peaking, model_bw
     - Coils were tuned with their end capacitance in the chain, and cells/chapip.sp gives
       each coil as a fraction of its start value.
     - ac (peaking_db); model (model_bw) not built yet
   * - DR-9
     - Self-heating lifts the gain by about 1 dB below 30 MHz, which a whole-sweep peaking
       search reads as peaking.
     - costs peaking
     - peaking_db is searched from 0.5 GHz up; the low-frequency lift is zt_lf_db.
     - ac
   * - DR-10
     - An eye run that starts on a bit level steps the average photocurrent by 50 uA at
       t = 0.
     - costs eye
     - The eye bench starts from the operating point at the pattern average and runs one
       PRBS7 period of warm-up.
     - eye
   * - DR-11
     - A 20 pF VB1 capacitor charged by a 0.3 mA replica took 59 ns to settle.
     - costs wake-up margin
     - The VB1 feed and the VCCR pass gate are held on capacitors through power-down and
       switched on their drain side, so both rails charge at full current when PWDN falls.
     - wake
   * - DR-12
     - At the intended point a rise of VCCR lowers X2 (1 - 2.7 = -1.7 mV per mV), so the
       regulator must lower VCCR when QB's drop is small. Power-down leaves VCCR at 0 V and
       QB off, so the loop holds VCCR at 0 V and the receiver never wakes.
     - blocks wake-up
     - The regulator has the polarity that is stable at the intended point. Its reference
       with no trim current sits above the dead state of the chain, and the pass gate is held
       through power-down, so a wake-up starts near the intended point.
     - wake (t_ns, live_err_pct), startup (live_err_pct)
   * - DR-13
     - A regulator that holds QB's emitter drop, which carries the signal, cancels the data
       below its loop bandwidth (baseline wander of about 25% at a BER of 1e-12 for a 10 MHz
       corner), and no binding row sees it.
     - costs sensitivity
     - A fast loop holds VCCR at a reference, and QB's drop only trims that reference, with
       a loop crossover below 100 kHz. The trim state is held through power-down, so
       wake-up does not wait for it. The model must carry this corner (not built yet).
     - stab (trim loop), ac (sweep from 10 kHz; the project row trim_corner holds
       lf_corner_khz to 100 kHz)
   * - DR-14
     - A bias that never starts passes startup (a dead chip has a current ratio of 1.00)
       and wake (its final values are dead too).
     - hides a dead chip
     - startup and wake compare every stage current with an op analysis in the same deck
       and fail when any stage is below 0.5 mA (startup) or 0.1 mA (wake) at the op. The
       project rows startup_live and wake_live hold the error to 2%.
     - startup (startup_live), wake (wake_live)
   * - DR-15
     - Wake-up from the power-down operating point (an unbounded power-down) took 17.8 us at
       tt and 24.4 us at ss_cold, because the VB1 feed gate, the VCCR pass gate and the trim
       are held on capacitors and leakage takes them to the rails.
     - blocks wakeup
     - Not fixed. The bias plan of version 3 drives every control node from a live
       reference and acquires the trim in a window after enable (reviewed as DR-27 to
       DR-33); its first cut did not converge at the slow corners and is not in the cell
       (doc/failures/bias-v3-*.rst). The cell is still version 2.
     - wake, case unbounded, every corner (pending)
   * - DR-16
     - A light change during power-down (0 to 60 uA at tt) gave a 3.07 us wake-up, because
       the held trim carries the old light's setting.
     - blocks wakeup
     - Not fixed, as DR-15.
     - wake, cases dark_to_lit and lit_to_dark (pending)
   * - DR-17
     - Bandwidth at ss_cold fell from 17.28 GHz dark to 16.69 GHz at 110 uA, and the ac and
       noise benches ran dark only.
     - blocks bw
     - ac and noise run at 0, 60 and 110 uA and print every figure for each.
     - ac, noise
   * - DR-18
     - Ten mismatch samples put bandwidth at 13.9 to 17.9 GHz at ss_cold; the locked
       mismatch rows run at tt only.
     - blocks bw over mismatch
     - Project rows bw_mismatch_slow and zt_mismatch_slow run ten samples at ss_cold and
       ss_hot. The chain moved to Nx 1 instances (six or eight a stage, each its own area
       draw), and its bandwidth rose with the re-sizing (doc/chain.rst).
     - ac at 10 samples, ss_cold and ss_hot
   * - DR-19
     - Each fF of wiring on B1, X1, BA or X2 cost 0.08 GHz at the slow corners, and the
       margin covered about 1 fF a node.
     - blocks bw after extraction
     - The core is drawn (layout/core.py) and every row of chapip.toml runs on its
       extracted netlist; core.toml holds bw_drawn. doc/layout.rst gives the wiring per node.
     - ac with the extracted core (chapip.toml, core.toml)
   * - DR-20
     - Zt fell from 53.80 dBOhm at ss_cold to 50.23 at ss_hot, because the emitter resistors
       were rsil (+3100 ppm/K) and the loads rppd.
     - blocks zt
     - Every emitter resistor is rppd like the loads, and the bias current is Vt ln 8 over
       rppd.
     - ac at every corner, zt_mismatch_slow
   * - DR-21
     - Stage currents moved 1.9 times across the corners, and ff_hot peaked 1.5 dB.
     - costs bw, peaking
     - The coils are fitted at all four corners together (doc/chain.rst). The currents still
       follow Vt ln 8 over rppd by design, so gm times R holds, and the fast corner limits
       the coils (doc/failures/chain-coils-fast-corner.rst).
     - ac (stage currents, peaking_db), every corner
   * - DR-22
     - The response sat 1.3 to 1.9 dB above the midband from 0.2 to 5 MHz, with a notch at
       14 MHz, from VB1's 15 Ohm and the VCCR regulator.
     - costs eye with long runs
     - The project row flatness holds flat_db to 1 dB at every corner and light. VB1 at
       twice Q1's size (about 9 Ohm) now cancels most of the chain's own self-heating dip,
       and a faster VCCR loop with a zero lowers its peak (doc/failures/flatness-rails.rst).
       Met at tt, ss_cold and ss_hot; ff_hot still misses, where VCCR peaks near 35 MHz.
     - ac (flat_db), every corner (pending at ff_hot)
   * - DR-23
     - The 0.2 nH feed and the VCC decoupling resonate near 1.6 GHz and reach X3 through
       the unregulated VCCS.
     - costs gd_ripple, supply rejection
     - Not fixed in the cell (version 2). Version 3 planned a damped VCC decoupling
       (DR-31).
     - ac (gd_ripple_ps, stretch)
   * - DR-24
     - QB's Vce reached 1.52 V during slow wake-ups at ff_hot and 1.71 V at 1 mApp of
       signal, and the op bench read Vce at the operating point only.
     - blocks vce_max in operation
     - op reads every HBT's Vce over whole transients: the settled runs, an eye at the top
       of the input range, and the wake cases with a 40 ns power-down pulse, power-down
       entry included (DR-43). The released headers and the QN cascode keep the first
       nanoseconds of a wake-up within 1.3 V (doc/failures/bias-wake-vce.rst); what op
       reads above it comes from wake-ups not settled within 1 us (DR-15, DR-16, DR-44).
       make overload states the overload limit (doc/overload.rst).
     - op (vce_max_v); make overload
   * - DR-25
     - The VCCR regulator was in dropout at hot, low-supply corners (bias headroom -65 mV
       at ss_hot).
     - costs regulation, supply rejection
     - Project row bias_headroom_all at every corner. Not fixed in the cell (version 2).
     - op (bias_headroom_mv), every corner (pending)
   * - DR-26
     - One mismatch sample at ss_hot had its trim corner below the 10 kHz start of the ac
       sweep, and every ac figure of that sample was lost.
     - voids rows
     - The ac sweep starts at 100 Hz, and a response that stays within 3 dB down to the
       first point reports that point as an upper bound of its corner.
     - ac at 10 samples; tests/test_figures.py
   * - DR-27
     - Version 3 plan: live feed gates on PG2, whose 300 uA sink pulls about 80 pF through
       0.65 V, make wake-up slew-limited (scratch wake run at tt: 188 ns).
     - blocks wakeup
     - A 1.2 mA gate line with a boost for about 35 ns after enable, in the version 3 cut
       (not in the cell).
     - wake (once version 3 is in the cell)
   * - DR-28
     - Version 3 plan: a fast trim window timed from PWDN opens while the chain is still
       dead (SENSE leaves 0 V only at about 48 ns at ss_cold) and winds the trim to its
       clamp.
     - blocks wakeup, wake_live
     - Window opened by a chain-alive signal, trim capacitor tied to mid-range in
       power-down, in the version 3 cut (not in the cell); the alive threshold needed
       changing once (doc/failures/bias-v3-alive-deadlock.rst).
     - wake (once version 3 is in the cell)
   * - DR-29
     - Version 3 plan: the window never opens during a 20 us supply ramp, so start-up
       is left to the narrow loop.
     - blocks startup_live
     - As DR-28: the alive signal, not an enable edge, opens the window.
     - startup (once version 3 is in the cell)
   * - DR-30
     - Version 3 plan: VCCS rises within 1 ns while QB is still off, so QB's Vce is VCCS
       (1.59 V at ff_hot) during every wake-up.
     - blocks vce_max
     - A VCCS precharge below 1.3 V until release, tried in the version 3 cut; it reached
       only 0.57 V at ss_cold (doc/failures/bias-v3-vccs-precharge.rst). In version 2 the
       headers of VCCS and VCCF are now released once QB's base is up
       (doc/failures/bias-wake-vce.rst, DR-42, DR-43).
     - op (vce_max_v over the wake cases)
   * - DR-31
     - Version 3 plan: a rail impedance below its decoupling corner adds to the load it
       feeds; VB1 at 7.8 Ohm alone gives flat_db 0.77 to 0.91, a series-R VCCS filter 1.13
       to 2.24, and the chain has its own -1 dB dip at 1 MHz.
     - blocks flatness
     - Planned: VB1 at about 3 Ohm or below, no series R in stage B's load, a damped VCC
       decoupling. Not built in that form. Version 2 took VB1 to about 9 Ohm, which with the
       chain's self-heating dip gives the flattest response (doc/failures/flatness-rails.rst).
     - ac (flat_db)
   * - DR-32
     - Version 3 plan: the VB1 replica's own noise, 0.49 nV/rtHz at 10 mA, is three times
       the VB1 budget of 0.15 nV/rtHz above 50 MHz.
     - costs the VB1 noise budget
     - The noise bench prints vb1_noise_nv, the largest VB1 noise density from 50 MHz to
       20 GHz, so the budget is shown rather than assumed. Not fixed.
     - noise (vb1_noise_nv)
   * - DR-33
     - Version 3 plan: a VCCR shunt with a fixed 2 mA spare cuts off at about 0.3 mA of
       average light, because the trim raises QA by about as much as Q1 rises.
     - costs the overload goal
     - Not built. make overload states the present limit (doc/overload.rst).
     - make overload
   * - DR-34
     - Version 4 plan: the feed boost lasts the whole window. With 5 mA pushed into VB1 at tt,
       Q1 rises to 9.9 mA, QA falls to 0.27 mA, QB saturates at 12 mA and QF is cut off, so the
       fast trim drives TRIM towards its clamp (0.69 to 0.01 V).
     - blocks wakeup, wake_live, vce_max
     - Not built. The feed boost must end before the trim window opens, and the window must
       open only once VB1 has settled.
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-35
     - Version 4 plan: C_T returns to VTH, a degenerated diode node of 3 to 4 kOhm, so above
       about 6 MHz TRIM is resistive. The fast trim then crosses at 40 to 55 MHz with -17 to
       -58 degrees of phase margin (scratch ac at tt and ss_cold).
     - blocks wakeup
     - Not built. C_T must return to VCC, and the fast crossover must stay below a third of the
       boosted regulator's bandwidth.
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-36
     - Version 4 plan: without the 10 pF on GP the regulator keeps 53.5 to 59.8 degrees, and
       with the 600 uA boost tail only 26.6 to 35.3 degrees (scratch stab runs at tt, ss_cold
       and ff_hot).
     - blocks the window, costs loop_pm
     - Not built. A boost must add slew current only, not transconductance.
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-37
     - Version 4 plan: from a mid-range preset the trim starts up to 11 uA (33 mV of VCCR) away
       at ss_cold and ss_hot. With a 28 ns time constant it needs 74 ns to come within 2.5 mV,
       and the window ends near 88 ns at ss_cold, so OUT is still about 25 mV off at 100 ns.
     - blocks wakeup at the slow corners
     - Not built. No budget per corner closes with one mid-range preset and a fast crossover
       that DR-35 and DR-36 allow.
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-38
     - Version 4 plan: in a supply ramp with PWDN low no delay is reset, so the window does not
       run and the trim winds up as in version 2 (DR-29 again).
     - blocks startup_live
     - Not built. The window delays need a supply-good reset.
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-39
     - Version 4 plan: QB (VCCS up before QB conducts), QF (cut off during the feed boost) and
       the core's QN (collector on PG, pulled to VCC in power-down) pass 1.3 V of Vce during
       the wake-up.
     - blocks vce_max
     - Not built (as DR-30).
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-40
     - Version 4 plan: it keeps version 2's rails, so flatness (1.5 to 2 dB) and the headroom
       at the hot corners stay as they are.
     - blocks flatness, bias_headroom_all
     - Not built (as DR-25 and DR-31).
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-41
     - Version 4 plan: a live feed gate without the 2 kOhm filter passes the core's relative
       current noise (about 1.1e-7 per rtHz) to VB1 as about 5 nV/rtHz at 100 MHz, 30 times the
       VB1 budget (hand estimate).
     - costs the VB1 noise budget
     - Not built. The filter must stay, bypassed only during the window.
     - the review's scratch runs only (schematic); no bench, version 4 was not built
   * - DR-42
     - Released headers: a 40 ns PWDN pulse at tt and 1.575 V. The latch was reset from ENS,
       which falls slowly on purpose, so the headers stayed on while PDS collapsed VCCR and
       X2. QB sat at 1.569 V through the pulse and QF reached 1.425 V 15 ns after it (1.555
       and 1.544 V at ff_hot).
     - blocks vce_max
     - The latch is reset from ENF and the rails are pulled down from P1, fast copies of PWDN
       from bias_ctrl. The op bench runs a fifth wake case with 40 ns of power-down.
     - op (vce_max_v, pulse case)
   * - DR-43
     - Released headers: every power-down entry held VCCS and VCCF up for about 30 ns after
       X2 fell, so QB and then QF carried 1.57 V at tt and 1.575 V. The wake cases read Vce
       only from the fall of PWDN and missed it.
     - blocks vce_max
     - As DR-42, with XMFP turning VCCF's header off without XRHF's lag and a 40u XMDF, so
       VCCF falls ahead of VCCS. The wake cases read Vce over the whole case, entry
       included, which steady power-down now allows because every HBT collector there sits
       on a rail that is pulled low.
     - op (vce_max_v over the short, dark-to-lit, lit-to-dark and pulse cases)
   * - DR-44
     - At 1.575 V Vce passes 1.3 V when the light falls from 110 uA to dark (0 and 27 C)
       and after a long wake-up's first microsecond (ff_hot).
     - blocks vce_max
     - None; listed.
     - none (fixed light; cases end at 1 us)
