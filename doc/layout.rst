Core layout
===========

The drawn core holds the input stage (``tia_in``) and gain stage A (``gain_stage``), every
device of ``cells/core.sp`` and no coil. ``layout/core.py`` draws it with gdstk and writes
``build/core.gds``. The resistors and the substrate taps are the kit's PCells (library
SG13_dev), built through KLayout's Python module one PCell at a time and read back into
gdstk. The routing is short straight Metal1 and Metal2, placed by hand in the script.

.. image:: core_layout.png

The picture is ``build/core.gds`` as drawn by ``make core-picture``. The core is 102.9 um
by 16.4 um. The sizes are a short table at the top of ``core.py`` and follow the schematic:
when a resistor, an HBT count or an Nx changes in ``cells/``, the same number is changed
there and ``make core`` redraws the rest. Lengths that are off the kit's 5 nm grid are drawn
to the nearest step (Rd1 of X2, l=0.857u, is drawn at 0.855u), well inside the 1% that LVS
allows.

Floorplan
---------

The two stages sit side by side, with the signal running from west to east:

* Q1, eight Nx 1 instances in one row. Neighbours share the substrate ring, so the pitch is
  5.8 um. The collector bus (X1) runs on Metal1 along the top of the row, and the base bus
  (B1) along the bottom and out to the west edge.
* Re1 (rppd w=50u l=1u) directly under the Q1 row, about as wide as the row. One 0.8 um
  Metal2 strap per HBT runs from its emitter down to a plate over Re1's upper head, so
  every instance sees the same emitter path. The plate is the common emitter bus. A Metal2
  bus along the emitters inside the row, as in the first drawing, runs between the base and
  collector buses and added 0.7 fF to each of B1 and X1, so it was left out.
* R_T under the west end of Re1, between the IN and LT ports.
* The X1 and BA loads between the rows (see below), with C1, LC1, LBA and BA on the north
  edge.
* QA, six Nx 1 instances, drawn as the Q1 row, with Re (rppd w=25.4u l=1u) under it. BA
  comes in along the bottom of the row.
* Rd1 of X2 east of the QA row, with CA and LCA on the east edge.
* The VSS bus along the south edge, on a row of ptap1 substrate ties. The feet of both
  emitter resistors drop straight onto it.

All HBTs are drawn in the same orientation. X1 and X2 leave their rows straight from the
collector bus, and B1 and BA enter straight into the base bus. The only crossings of the
four fast nodes are the emitter straps over the base buses and the X1 bar over the BA head.

Matching
--------

Rd1 of X1 (tia_in, C1 to LC1, rppd w=4u l=1.27u) and Rd2 of stage A (gain_stage, BA to LBA,
rppd w=2u l=0.5u) set the PIP response of X1 by their ratio. Both are drawn from strips of
one width (2 um): Rd1 as two strips in parallel, Rd2 as one strip between them, all centred
on one horizontal line (A B A). A gradient across the block then moves both alike. The
two Rd1 strips are joined by Metal2 bars over their heads, which pass above Rd2's heads,
and Rd2 leaves on Metal1 below and above. LVS merges the two strips back into one w=4u
device.

Both resistors are 100 Ohm, yet no one strip makes both of them whole numbers of units,
because the schematic gives them different lengths. LVS merges series strips by adding
their lengths, so Rd1 as units of Rd2 (two in series, two such pairs in parallel) reads as
w=4u l=1u against l=1.27u and fails. If Rd2 of stage A were sized as rppd w=4u l=1.27u in
the schematic, the two would be two identical strips each, interleaved A B A B, at the cost
of a larger strip on BA (see also the current density below).

Q1's eight instances share Re1's plate and QA's six share Re's, as in the schematic. No
device uses ``m``.

Current density
---------------

The kit allows about 1.2 mA per um of rppd width. The currents below are from the DC
targets at tt in ``doc/chain.rst`` (drop over resistance), and the stage currents at
ff_hot run about 1.4 times higher.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Width
     - Current at tt
     - Density at tt
     - Density at ff_hot
   * - Re1
     - 50 um
     - 5.0 mA
     - 0.10 mA/um
     - 0.14 mA/um
   * - Re of stage A
     - 25.4 um
     - 3.3 mA
     - 0.13 mA/um
     - 0.18 mA/um
   * - Rd1 of X1
     - 4 um
     - 2.6 mA
     - 0.66 mA/um
     - 0.92 mA/um
   * - Rd2 of stage A
     - 2 um
     - 2.6 mA
     - 1.32 mA/um
     - 1.85 mA/um
   * - Rd1 of X2
     - 2 um
     - 1.7 mA
     - 0.86 mA/um
     - 1.21 mA/um

The emitter resistors are far inside the limit. Rd2 of stage A is over it at every corner
and Rd1 of X2 reaches it at ff_hot, because both are 2 um strips that carry half of their
stage's current. The layout can't widen them without failing LVS, so the fix belongs to the
schematic (``doc/failures/core-rppd-current-density.rst``).

The npn13G2 cells
-----------------

Every HBT of the core is Nx 1, and ``core.py`` takes it from ``sg13g2_pr.gds``, which holds
the npn13G2 at Nx 1 only. For a larger Nx it would build the KLayout PCell instead. At Nx 1
that PCell is the same as the stored cell on every drawn layer (compared by XOR), and an
Nx 2 PCell came out of ``signoff extract`` as one ``npn13g2 nx=2`` device when the first
drawing used them.

One Nx 1 cell with a ptap1 beside it, extracted alone with ``signoff extract`` in a
one-device configuration outside the project, carries 0.28 fF on its base (0.14 fF of it to
the emitter) and 0.28 fF on its collector. Eight instances therefore bring 2.3 fF to B1 and
X1 before any wire is drawn, and six bring 1.7 fF to BA and X2.

Ports
-----

Every port is a label on its metal's text layer in the top cell, at the core edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Net and what attaches outside
   * - IN
     - west
     - Metal1
     - input, R_T lower head; the photodiode and L_in
   * - LT
     - west
     - Metal1
     - R_T upper head; L_T to VB1
   * - B1
     - west
     - Metal1
     - Q1 base bus; L_in
   * - C1
     - north
     - Metal2
     - X1; Ls1 to BA
   * - LC1
     - north
     - Metal2
     - Rd1 of X1 upper heads; Ld1 to VCCR
   * - LBA
     - north
     - Metal1
     - Rd2 of stage A upper head; Ld2 to VCCR
   * - BA
     - north
     - Metal1
     - QA base bus; Ls1 from X1
   * - CA
     - east
     - Metal1
     - X2; Ls1 to stage B
   * - LCA
     - east
     - Metal1
     - Rd1 of X2 upper head; Ld1 to VCCR
   * - VSS
     - south
     - Metal1
     - emitter resistors, substrate

Running it
----------

``make core`` writes ``build/core.gds`` in about two seconds, and ``make core-picture``
redraws ``doc/core_layout.png`` as well. Both need gdstk and the ``klayout`` package, which
``requirements.txt`` installs into ``build/venv``. ``signoff/core.toml`` judges the core
alone (DRC, LVS, extraction of capacitance and the bw_drawn row), and
``signoff/chapip.toml`` simulates every bench with the extracted core in place.

.. code-block:: sh

   make core
   signoff run signoff/core.toml -j 4
   signoff sim signoff/core.toml ac --corner ss_hot --samples 0
   signoff sim signoff/core.toml ac --corner ss_hot --schematic --samples 0

The planted fault ``tests/faults/x1_strip_via.patch`` leaves out the via array under the
lower head of the second Rd1 strip. That strip then hangs from LC1 with an open end, and
LVS catches it.

Sign-off figures
----------------

From ``signoff run signoff/core.toml -j 4`` on the extracted layout (capacitance only): zero
DRC violations in the kit's deck, LVS matches every device and the 10 ports (Rd1's two strips merge into one), and the planted fault
fails LVS. The extraction holds 60.6 fF of wiring in all. Each node's share, summed over its
capacitances to every other net, is:

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Inside the npn13G2 cells
     - First drawing (four Nx 2)
   * - B1
     - 5.21 fF
     - 2.27 fF
     - 3.96 fF
   * - X1 (C1)
     - 7.07 fF
     - 2.25 fF
     - 6.27 fF
   * - BA
     - 5.68 fF
     - 1.70 fF
     - 5.73 fF
   * - X2 (CA)
     - 4.22 fF
     - 1.69 fF
     - 4.63 fF

BA and X2 came out below the first drawing, and B1 and X1 above it. The Q1 row is 47 um
long against 30 um before, and the base and collector buses run its whole length over the
substrate ring. Outside the cells B1 now carries 2.94 fF against about 1.8 fF before, and X1
4.82 fF against about 3.9 fF, and B1 meets eight emitter straps where it met four. Of B1's
5.21 fF, 2.06 fF is to e1, which Re1 only partly bootstraps.

bw_drawn, the bandwidth with the extracted core in the whole receiver, from the same run
(the ac bench at 0, 60 and 110 uA of photocurrent):

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_drawn, dark
     - 60 uA
     - 110 uA
     - Zt, dark
   * - tt
     - 26.95 GHz
     - 26.74 GHz
     - 26.58 GHz
     - 53.26 dBOhm
   * - ss_cold
     - 19.92 GHz
     - 19.69 GHz
     - 19.52 GHz
     - 51.97 dBOhm
   * - ss_hot
     - 18.13 GHz
     - 17.95 GHz
     - 17.81 GHz
     - 51.64 dBOhm
   * - ff_hot
     - 33.57 GHz
     - 33.34 GHz
     - 33.18 GHz
     - 54.23 dBOhm

The row is met at every corner, with 0.81 GHz to spare at ss_hot and 110 uA. The same chain
with the schematic core, which has no wire load, gives 19.62 GHz dark and 19.28 GHz at
110 uA at ss_hot (``signoff sim signoff/core.toml ac --corner ss_hot --schematic --samples
0``), so the layout costs 1.5 GHz there, about 0.067 GHz per fF over the four nodes.
``signoff sim signoff/chapip.toml ac --corner ss_hot --samples 0`` and ``--corner tt``
simulate the extracted core in the whole receiver and give the same bandwidth and Zt as
the rows above.
