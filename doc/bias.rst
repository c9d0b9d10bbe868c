Bias
====

The bias cell (``cells/bias.sp``) sets every stage current of the chain from a delta-Vbe PTAT
core, drives VB1 from a diode replica of the input stage, holds VCCR with a regulator and a
slow trim, switches VCCS for stage B and pulls all three rails to VSS in power-down. Every MOS
in it is sg13_hv, and every matched HBT group is built from separate npn13G2 instances.

Wake-up is fast because nothing slow has to start again. The VB1 feed gate, the VCCR pass gate
and the trim are held on capacitors through power-down, and the feed and the pass device are
switched on their drain side, so both rails charge at full current the moment PWDN falls.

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
     - 1:8 delta-Vbe core at 20 uA, start-up, the PG, PG2 and NB bias lines
   * - bias_vb1
     - PDS ENL ENLB PG2 OUT VCC VSS
     - Q1 replica on a held 5 mA feed, 150 pF
   * - bias_reg
     - PDS ENL ENLB PG2 NB SENSE OUT FB VCC VSS
     - VCCR regulator: fast loop with a held pass gate, held trim from SENSE, 200 pF
   * - bias_header
     - PWDN OUT VCC VSS
     - VCCS header and pull-down (driven from PDS)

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
PG drives only the core, the start-up sense and the NB line, and a 300 uA copy (PG2) drives
the large mirrors. NB and every mirror on it use l=0.5u, which keeps their gate charge small.

VB1 driver
----------

Four npn13G2 Nx=2 units, diode connected, with a copy of Re1 (rsil 10u/5u), carry 5 mA at tt
from a 5850u/0.5u PMOS feed. Q1 has the same sizes and sees VB1 through R_T, so it mirrors
the feed. There is no loop. VB1 is resistive, about 15.5 Ohm up to 1 MHz, and the 150 pF takes
over above 10 MHz, so the rail has no peak. The photocurrent flows into the replica and
lifts VB1 by 15.5 Ohm times its value, 1.7 mV at 110 uA.

The feed gate comes from PG2 through 2 kOhm and is held on 40 pF and its own gate through
power-down. The hold switch's PMOS has its well on the PG2 side, because at 0.6 to 0.73 V a
PMOS with its well on VCC does not conduct. The feed is switched by a 1000u PMOS on its
drain side.

VCCR regulator
--------------

The fast loop is an NMOS pair comparing VCCR with REF, a PMOS mirror and a 4000u/0.45u PMOS
pass with 200 pF on VCCR. A 6000u switch on the pass device's drain cuts it off in power-down,
and a transmission gate (60u, well on the amplifier side) keeps the amplifier off the pass
gate until ENL, so the pass gate keeps its value and VCCR comes up within about 50 ns. The
amplifier output sits at a rail while it is cut off, and 10 pF on the pass gate keeps the
charge it brings at ENL small (without it t_ns at tt was 91.6 ns).
REF is a diode plus 80 uA in 3 kOhm plus the trim current, with 0.35 pF. With no trim current
it sits above the dead state of the chain.

The trim compares SENSE (the top of stage B's emitter resistor) with 50 uA in 60 times that
resistor (DREF) through a degenerated PMOS pair and charges C_T (8 pF) between TRIM and VTH. A
transmission gate on ENL cuts the amplifier off from C_T in power-down and during the first
80 to 95 ns of a wake-up.

The 50 uA of DREF flows from XMDR through a diode (XQDH). The diode takes headroom from XMDR,
so DREF comes up a little later in a supply ramp, closer to the chain, and the trim winds up
less before the chain is biased. XMDR is 65u rather than 62.5u, which gives the same current
at the lower drain voltage (QB within 1% of the previous value at every corner).

Results
-------

All figures are from the schematic, each run with ``signoff sim signoff/chapip.toml BENCH
--corner C --samples 0`` from the project root, one bench and one corner a run, with the cell as
it is now (the DREF diode included). XMD6, the power-down pull-down of the diode's node DH,
was added after these runs, when the pwdn bench first listed that base; its figures with it
are in ``doc/failures/bias-dh-pulldown.rst``, and the README gives the whole ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - wake t_ns
     - 52.1
     - 68.5
     - 56.9
     - 37.2
   * - wake live_err_pct
     - 0.93
     - 1.90
     - 0.22
     - 0.17
   * - stab pm_deg, worst loop
     - 67.4
     - 67.9
     - 69.3
     - 69.0
   * - stab gm_db, worst loop
     - 24.1
     - 24.3
     - 24.7
     - 24.9
   * - startup idd_ratio
     - 1.001
     - 1.001
     - 0.998
     - 1.002
   * - startup live_err_pct
     - 0.78
     - 1.79
     - 2.83
     - 1.91
   * - ac lf_corner_khz
     - 54.2
     - 30.5
     - 24.1
     - 83.2
   * - op bias_headroom_mv
     - 46.1
     - 41.8
     - -65.5
     - -31.8
   * - pwdn idd_ua
     - 0.008
     - 0.007
     - 0.020
     - 0.109

The worst loop at every corner is the fast VCCR loop. The bias_headroom row is judged at
ss_cold only. At ss_hot and ff_hot the trim source XMTR, the error pair's XMA and the pass
device XMP run out of saturation.

Open items
----------

The benches now run the cases a user meets, and version 2 fails several of them. The
figures of the whole run are in the README; the faults behind them are these.

* Wake-up from the power-down operating point and with the light changed during power-down
  does not settle within the 1 us of the wake bench (t_ns 1000 ns, stage currents tens of
  percent off), because the feed gate, the pass gate and the trim are held on capacitors
  (DR-15, DR-16).
* During every wake-up QB's Vce and that of the core's QN (collector on PG, which
  power-down pulls to VCC) pass 1.3 V at 1.575 V, about 1.6 V (DR-24, DR-30).
* VB1's 15 Ohm and the regulator keep the response 1.5 to 2 dB off the midband below
  0.5 GHz (flatness, DR-22), and the trim's source and the pass device leave saturation at
  the hot corners (bias_headroom_all, DR-25).
* startup_live misses at the corners where the trim winds up in the supply ramp.

With the re-sized chain, 110 uA of light lifts VCCR by about 40 mV through the trim, and at
ss_cold that takes the trim source XMTR 18.7 mV and the error pair's XMA 1.2 mV out of
saturation, so the locked bias_headroom row now misses (scratch op run of the op deck,
``doc/failures/bias-headroom-lit.rst``). The changes tried for it broke the operating point
at other corners and are not in the cell.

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
