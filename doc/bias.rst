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
resistor through a degenerated PMOS pair and charges C_T (8 pF) between TRIM and VTH. A
transmission gate on ENL cuts the amplifier off from C_T in power-down and during the first
80 to 95 ns of a wake-up.

Results
-------

All figures are from the schematic, run with ``signoff sim signoff/chapip.toml BENCH --corner
tt,ss_cold,ss_hot,ff_hot --samples 0`` from the project root. These runs were made before stage A and
B's emitter resistors and the follower's pull-down were widened for the kit's current
density; the README gives the figures of the whole ``signoff run`` after that change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - wake t_ns
     - 52.1
     - 68.6
     - 57.1
     - 36.9
   * - wake live_err_pct
     - 0.93
     - 1.91
     - 0.22
     - 0.17
   * - stab pm_deg, worst loop
     - 67.4
     - 68.0
     - 69.2
     - 69.0
   * - stab gm_db, worst loop
     - 24.1
     - 24.3
     - 24.7
     - 24.9
   * - startup idd_ratio
     - 1.000
     - 1.000
     - 0.998
     - 1.001
   * - startup live_err_pct
     - 0.56
     - 2.11
     - 3.81
     - 0.93
   * - op bias_headroom_mv
     - 45.4
     - 43.6
     - -60.7
     - -26.2
   * - pwdn idd_ua
     - 0.006
     - 0.005
     - 0.018
     - 0.108

The worst loop at every corner is the fast VCCR loop. The bias_headroom row is judged at
ss_cold only. At ss_hot and ff_hot the trim source XMTR, the error pair's XMA and the pass
device XMP run out of saturation.

Open items
----------

* VCCR still peaks at about 31 Ohm near 13 MHz (scratch AC run at tt with a test current).
* startup_live is 2.11% at ss_cold and 3.81% at ss_hot, because the trim has not settled 2 us
  after the ramp.
* wake_live is 1.91% at ss_cold, close to its 2% limit, because the trim amplifier's own
  charge steps the held trim when ENL reconnects it.
* A held state droops with leakage, so after a power-down much longer than the bench's 500 ns
  the wake-up takes longer. This has not been simulated.
