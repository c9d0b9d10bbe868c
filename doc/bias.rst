Bias
====

The bias cell (``cells/bias.sp``) sets every stage current of the chain from a delta-Vbe PTAT
core, drives VB1 from a diode replica of the input stage, holds VCCR with a regulator and a
slow trim, switches VCCS for stage B and VCCF for the follower's collector, and pulls every
rail to VSS in power-down. Every MOS
in it is sg13_hv, and every matched HBT group is built from separate npn13G2 instances.

After a short power-down (500 ns in the wake bench), wake-up is fast because nothing slow
has to start again. The VB1 feed gate, the VCCR pass gate and the trim are held on
capacitors through power-down, and the feed and the pass device are switched on their drain
side, so both rails charge at full current the moment PWDN falls. After a long power-down
the held values have leaked away, and after a light change in power-down the held trim no
longer fits the light, so the chain waits for the trim (Open items).

Blocks
------

The cell is split into five subcircuits, so that the stab bench can open each loop at a port.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Contents
   * - bias_ctrl
     - PWDN EN ENS PDS ENL ENLB VCC VSS
     - EN, the buffered copies ENS and PDS, and the late enable ENL with its inverse
   * - bias_core
     - PDS ENS PG PG2 NB VCC VSS
     - 1:8 delta-Vbe core at 20 uA with a cascode on QN, start-up, the PG, PG2 and NB bias lines
   * - bias_vb1
     - PDS ENL ENLB PG2 OUT VCC VSS
     - Q1 replica at twice Q1's size on a held 10 mA feed, 150 pF
   * - bias_reg
     - PDS ENL ENLB PG2 NB SENSE OUT FB VCC VSS
     - VCCR regulator: fast loop with a held pass gate, held trim from SENSE, 200 pF
   * - bias_header
     - ENS PDS BASEB OUT OUTF VCC VSS
     - VCCS and VCCF headers with their pull-downs, released once QB's base (BASEB, on X2) is up

Power-down drive
----------------

PWDN only drives small gates. EN is its inverse, and ENS and PDS are buffered copies for the
core, the feed switches, the header and the pull-downs. ENS falls slowly on purpose (a 1u/1u
NMOS), so that in power-down ENL, which PWDN resets through a 40u NMOS, opens every hold
switch about 1.5 ns after PWDN rises and before the core lines move. After a wake-up ENL rises
through 230 kOhm and 0.3 pF, 78 ns later at tt and about 92 ns at ss_cold, once PG2 and REF
have settled.

PTAT core
---------

Q1 (one Nx=1 diode) and QN (eight Nx=1 instances) share a base, and a PMOS mirror forces
equal currents, so 2.7 kOhm of rppd carries Vt ln 8, 20 uA at 27 C. The mirror is 50u/0.5u in
ten fingers, deep in weak inversion, so QN keeps its collector high enough at ss_cold. The
start-up mirrors the core current into 52 kOhm (node SU) and injects into VBE while SU is low.
QN's collectors (CN) sit behind a cascode (XMC, 200u/0.5u) whose gate CG is
0.1 to 0.14 V below ENS. Without it power-down holds QN's collectors at VCC, so QN starts every
wake-up with the full supply as Vce. The offset on CG leaves the cascode and QN about 30 mV
each from saturation at ss_cold and 1.425 V. In power-down CG and CN are at VSS.
PG drives only the core, the start-up sense and the NB line, and a 300 uA copy (PG2) drives
the large mirrors. NB and every mirror on it use l=0.5u, which keeps their gate charge small.

VB1 driver
----------

Six npn13G2 Nx=2 instances, diode connected, with half of Re1 (rppd 132u/1u), carry 10 mA
at tt from two 5850u/0.5u PMOS feeds. Their emitter area is twice that of Q1's six Nx=1
instances, and Q1 sees VB1 through R_T, so it mirrors half the feed. There is no loop. VB1
is resistive, about 9 Ohm up to 10 MHz, and the 150 pF takes over above about 100 MHz, so
the rail has no peak. The photocurrent flows into the replica and lifts VB1 by 9 Ohm times
its value, 1 mV at 110 uA.

The replica's size is set by the flatness of the response. Below the corner of the 150 pF,
VB1's resistance adds to R_T in the photocurrent's path and lifts the response by
20 log(1 + Z/50). At Q1's own size (18 Ohm) that was 2.7 dB, and the response sat 1.6 dB
above the midband from 1 to 3 MHz at tt. At 9 Ohm the lift of about 1.4 dB mostly cancels
the chain's own self-heating loss of 1 dB below 10 MHz
(``doc/failures/chain-self-heating-lf.rst``), and the rest stays above the midband up to
about 100 MHz. A lower resistance would leave the self-heating loss uncovered and costs
1.5 mW for every further mA of feed, and a higher one lifts the response again. The feed is
two devices because a single 11700u one, the same circuit, left ngspice without an
operating point in the stab bench at tt, and the replica's thermal nodes have a nodeset at
ambient for the same reason.

The feed gate comes from PG2 through 2 kOhm and is held on 40 pF and its own gate through
power-down. The hold switch's PMOS has its well on the PG2 side, because at 0.6 to 0.73 V a
PMOS with its well on VCC does not conduct. The feed is switched by a 1000u PMOS on its
drain side.

VCCR regulator
--------------

The fast loop is an NMOS pair on a 240 uA tail comparing VCCR with REF, a PMOS mirror and a
4000u/0.45u PMOS pass with 200 pF on VCCR. A 6000u switch on the pass device's drain cuts it
off in power-down, and a transmission gate (60u, well on the amplifier side) keeps the
amplifier off the pass gate until ENL, so the pass gate keeps its value and VCCR comes up
within about 50 ns. The amplifier output sits at a rail while it is cut off, and 10 pF on
the pass gate keeps the charge it brings at ENL small (without it t_ns at tt was 91.6 ns).
The 10 pF is returned through 1 kOhm, which puts a zero near 16 MHz into the loop.
REF is a diode plus 80 uA in 3 kOhm plus the trim current, with 0.35 pF. With no trim current
it sits above the dead state of the chain.

The signal currents of Q1 and stage A flow through VCCR, so its impedance between 1 and
100 MHz shapes the response. With a 60 uA tail and no zero, VCCR rose like an inductance and
peaked at 27 Ohm near 14 MHz, which cut a 2 dB notch into the response at tt. The 240 uA
tail and the zero move the crossover from 7 to 20 MHz at tt and keep VCCR below about 20
Ohm, with its peak near 30 MHz. VCCR carries no damper, because every picofarad on it must
be charged by the held pass device before ENL and adds about 0.14 ns to the wake-up
(``doc/failures/flatness-rails.rst``). The faster pair has its own costs: the short wake-up
at ff_hot takes 71.7 ns instead of 32.6 ns, the input noise rises by about 0.6 pA/rtHz,
probably because the reference's noise now reaches VCCR up to 20 MHz, and the loop's gain
margin falls by about 4 dB (21.4 dB at tt).

The trim compares SENSE (the top of stage B's emitter resistor) with 50 uA in 60 times that
resistor (DREF) through a degenerated PMOS pair and charges C_T (8 pF) between TRIM and VTH. The
trim source XMTR and the VTH diode XMV each have 1.7 kOhm of rppd in their sources. The
amplifier's output cannot rise above about 0.85 V, and with 1.3 kOhm the trim ran out of
range at ff_hot (``doc/failures/bias-trim-range.rst``). A
transmission gate on ENL cuts the amplifier off from C_T in power-down and during the first
80 to 95 ns of a wake-up.

The 50 uA of DREF flows from XMDR through a diode (XQDH). The diode takes headroom from XMDR,
so DREF comes up a little later in a supply ramp, closer to the chain, and the trim winds up
less before the chain is biased. XMDR is 65u rather than 62.5u, which gives the same current
at the lower drain voltage (QB within 1% of the previous value at every corner).

Headers
-------

Stage B's loads (VCCS) and the follower's collector (VCCF) each have a 3000u PMOS header.
Both stay off after a wake-up until QB's base can carry current. XQG, an Nx=1 npn13G2 whose
base sees X2 through 20 kOhm of rhigh, pulls the header gate HG down through XMGE once X2 is
about a Vbe up, and XMGL then holds HG low from VCCS. Once VCCS is up XMGT takes XQG's base
to VSS, so XQG is cut off rather than saturated under the latch. The latch is reset, and both
rails are pulled down, from ENF and P1, fast copies of PWDN from bias_ctrl. On ENS and PDS,
which fall slowly so that ENL opens the hold switches first, the headers stayed on for about
30 ns of every power-down entry while X2 collapsed (DR-42, DR-43). When PDS drove the header directly,
VCCS was up within a nanosecond while QB's base and emitter were still low, so QB carried the
whole supply as Vce. VCCF's gate follows HG through 6 kOhm, so VCCF comes up about 15 ns
after VCCS, because QF's Vce is VCCF less X3 plus a Vbe. QF has its own rail rather than
VCCS because its signal current in VCCS would reach X3. At tt the headers are released about
35 ns after PWDN falls in the short wake-up case. The record of the attempts is
``doc/failures/bias-wake-vce.rst``.

Results
-------

The bias rows of the last whole run (``make signoff``, 2026-12-20, core extracted, bias
schematic) are in the README. In short: stab keeps at least 69.3 degrees and 21.3 dB at its
worst loop (tt), the trim corner is 28 to 96 kHz (95.8 at ff_hot, close to its 100 kHz row),
the power-down current 0.147 uA at ff_hot, and the locked bias headroom at ss_cold is
29.3 mV. Start-up returns the supply current within 0.5% where it has an operating point.
Wake-up takes 56 to 81 ns after 500 ns of power-down and has not settled 1 us after PWDN
falls in the other three cases. Supply power is 38.1 mW at tt, of which the VB1 replica's
10 mA is about 15 mW.

Open items
----------

The benches now run the cases a user meets, and version 2 fails several of them. The
figures of the whole run are in the README; the faults behind them are these.

* Wake-up from the power-down operating point and with the light changed during power-down
  does not settle within the 1 us of the wake bench (t_ns 1000 ns, stage currents tens of
  percent off), because the feed gate, the pass gate and the trim are held on capacitors
  (DR-15, DR-16).
* The cascode on QN and the released headers keep every Vce within 1.3 V during the first
  nanoseconds of a wake-up, but after a light change in power-down QB (starved) or QF (with
  QB running high) still reach 1.32 to 1.39 V at 1.575 V within the first microsecond,
  because the stage currents have not returned by then (``doc/failures/bias-wake-vce.rst``).
  The row is also missed, by more, later in a wake-up from a long power-down at ff_hot,
  after the first microsecond that the wake cases run, and in operation at 1.575 V at the
  cold corners and at 27 C, when the light falls from the top of the input range to dark:
  the photocurrent's DC enters at Q1's base through R_T, the chain carries it to stage B,
  and only the trim takes it back out, so QB is starved until the trim follows. The op
  bench runs neither case (DR-44).
* At ff_hot the VCCR loop peaks near 35 MHz and flat_db is 1.19 to 1.23 dB, over the
  1 dB of the flatness row (DR-22). The other three corners are within it, 0.76 to 0.91 dB.
* The pass device and the error pair leave saturation at the hot corners
  (bias_headroom_all, DR-25).
* startup_live misses at the corners where the trim winds up in the supply ramp.

With 110 uA of light the trim lifts VCCR by about 40 mV, which took the trim source XMTR out
of saturation at ss_cold with the earlier chain (``doc/failures/bias-headroom-lit.rst``). With
the present chain and trim source the locked row is met with 32.3 mV.

Version 3
---------

A third version was planned so that nothing held through power-down is relied on: every
control node driven from a live reference, a VB1 replica at twice Q1's current, a VCCR
feed with an npn shunt, a trim that acquires in a window opened once the chain is alive,
and VCCS kept below 1.3 V until QB conducts. The plan's review found DR-27 to DR-33
(``doc/design_review.rst``). Its first cut did not reach a working cell: the operating point
converged at tt and ff_hot only, the fast trim left QB 8.8% high, the VCCS precharge
reached only 0.57 V at ss_cold, and the power-down current was 64 uA at ff_hot. It is not
in ``cells/bias.sp``. The notes ``doc/failures/bias-v3-*.rst`` record what was tried.

Version 4
---------

Version 4 was planned as version 2 with its three held nodes driven live: the feed gate from
its own diode with a boost at enable, the pass gate from the amplifier with a boosted tail,
and the trim preset to mid-range in power-down and acquired by a fast pair in a window
after enable. Its review (DR-34 to DR-41 in ``doc/design_review.rst``, with scratch
operating-point and stability runs on schematic stand-ins of the regulator) showed that it does not
close: the feed boost upsets the chain for the whole window, so the fast trim learns a
false state, the fast trim loop and the boosted regulator lack phase margin, and even with
stable loops a single mid-range preset leaves OUT about 25 mV off at 100 ns at ss_cold.
Version 4 was not built.

Wake-up within 100 ns from every case therefore stays unmet. The attempts are recorded in
``doc/failures/bias-wake-time.rst`` (boosted shunt regulators without any hold, 111 to 166
ns, and the held versions that became version 2), ``doc/failures/bias-v3-*.rst`` (version 3,
no hold and a trim window, did not reach a working cell) and the review of version 4 above.
What they share is the chain's DC gain: one mV of VCCR moves OUT by about 4 mV, so the trim
must be within about 2.5 mV of VCCR 100 ns after enable, from any state, while its corner
must stay below 100 kHz in operation.
