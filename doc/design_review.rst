Design review
=============

The plan went through four reviews, each working concrete cases from the requirements and
the plan alone. The first (DR-1 to DR-11) came before any design work, and its fixes are in
the plan. The second (DR-12 to DR-14) worked its cases by hand, without simulation, during
the first cut. The third (DR-15 to DR-26) read the first cut and ran it outside CI at the
corners, under mismatch, with added wiring, with light, through long power-downs and in
overload. The fourth (DR-27 to DR-33) read the changed bias plan of version 3 before it was
designed, with hand calculations and a few scratch runs. The table keeps each failing case,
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
