Core layout
===========

The drawn core holds the input stage (``tia_in``) and gain stage A (``gain_stage``), every
device of ``cells/core.sp`` and no coil. ``layout/core.py`` draws it with gdstk and writes
``build/core.gds``. The resistors and the substrate taps are the kit's PCells (library
SG13_dev), built through KLayout's Python module one PCell at a time and read back into
gdstk. The routing is short straight Metal1 and Metal2, placed by hand in the script.

.. image:: core_layout.png

The picture is ``build/core.gds`` as drawn by ``make core-picture``. The core is 95.1 um
by 20.1 um (1912 um2). The sizes are a short table at the top of ``core.py`` and follow the
schematic: when a resistor, an HBT count or an Nx changes in ``cells/``, the same number is
changed there and ``make core`` redraws the rest. A length that is off the kit's 5 nm grid
is drawn to the nearest step, well inside the 1% that LVS allows. The present sizes all sit
on the grid.

Floorplan
---------

The two stages sit side by side, with the signal running from west to east:

* Q1, six Nx 1 instances in one row, 35.7 um long. Neighbours share the substrate ring, so
  the pitch is 5.8 um. The collector bus (X1) runs on Metal1 along the top of the row, and
  the base bus (B1) along the bottom and out to the west edge.
* Re1 (rppd w=66u l=1u) under the Q1 row. At 66 um it is almost twice as wide as the row, so
  it is drawn as two w=33u strips in parallel, one under the other, and LVS merges them
  back into one w=66u device. One 0.8 um Metal2 strap per HBT runs from its emitter down to
  a plate over the upper strip's head, so every instance sees the same emitter path. The
  plate is the common emitter bus (e1). A 2.4 um Metal2 drop at the west end takes e1 on to
  the lower strip's head, and a 2.4 um Metal1 column at the east end takes the upper
  strip's foot down to VSS. Each carries half of Q1's current and is as wide as the straps
  of the three HBTs whose current it carries. A Metal2 bus along the emitters inside the
  row, as in the first drawing, would run between the base and collector buses. It added
  0.7 fF to each of B1 and X1 there, so it was left out.
* R_T under the west end of Re1, between the IN and LT ports.
* The X1 and BA loads between the rows (see below), with C1, LC1, LBA and BA on the north
  edge.
* QA, six Nx 1 instances, drawn as the Q1 row, with Re (rppd w=25.4u l=1u) under it. BA
  comes in along the bottom of the row.
* Rd1 of X2 (rppd w=3u l=1.42u, one strip) east of the QA row, with CA and LCA on the east
  edge.
* The VSS bus along the south edge, on a row of ptap1 substrate ties. The feet of both
  emitter resistors drop straight onto it.

All HBTs are drawn in the same orientation. X1 and X2 leave their rows straight from the
collector bus, and B1 and BA enter straight into the base bus. The only crossings of the
four fast nodes are the emitter straps over the base buses and the X1 bar over the first
BA strip's head and drop.

Matching
--------

Rd1 of X1 (tia_in, C1 to LC1) and Rd2 of stage A (gain_stage, BA to LBA) set the PIP response
of X1 by their ratio. Both are rppd w=4u l=1.27u (100 Ohm), so each is drawn as two
identical 2 um strips in parallel, and the four strips are interleaved A B A B on one
horizontal line at a pitch of 3 um. A gradient across the block then moves both alike, up to
the one strip pitch between their centroids. Every strip has the same length, width and
orientation, and each resistor has one strip at an end of the block.

The two Rd1 strips are joined by Metal2 bars over their heads, which pass above the heads of
the first Rd2 strip. The Rd2 strips leave on Metal1: the lower heads drop straight to QA's
base bus, and the upper heads rise to a bar just above the LC1 heads. LVS merges each pair
back into one w=4u device.

A B B A would put the two centroids together, but it leaves both outer strips to Rd1 and
runs the X1 bar over both BA heads. A trial drawing in that order had 0.45 fF between C1 and
BA, against 0.22 fF in the order drawn.

Q1's six instances share Re1's plate and QA's six share Re's, as in the schematic. No device
uses ``m``.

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
     - 66 um
     - 5.0 mA
     - 0.08 mA/um
     - 0.11 mA/um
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
     - 4 um
     - 2.6 mA
     - 0.66 mA/um
     - 0.92 mA/um
   * - Rd1 of X2
     - 3 um
     - 1.7 mA
     - 0.57 mA/um
     - 0.79 mA/um

Every resistor is inside the limit at every corner. The loads are the closest, at about
three quarters of it at ff_hot. An earlier schematic had Rd2 of stage A and Rd1 of X2 as
2 um strips, which were over it (``doc/failures/core-rppd-current-density.rst``).

The npn13G2 cells
-----------------

Every HBT of the core is Nx 1, and ``core.py`` takes it from ``sg13g2_pr.gds``, which holds
the npn13G2 at Nx 1 only. For a larger Nx it would build the KLayout PCell instead. At Nx 1
that PCell is the same as the stored cell on every drawn layer (compared by XOR), and an
Nx 2 PCell came out of ``signoff extract`` as one ``npn13g2 nx=2`` device when the first
drawing used them.

One Nx 1 cell with a ptap1 beside it, extracted alone with ``signoff extract`` in a
one-device configuration outside the project, carries 0.28 fF on its base (0.14 fF of it to
the emitter) and 0.28 fF on its collector. Six instances therefore bring 1.7 fF to each of
B1, X1, BA and X2 before any wire is drawn.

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
     - Rd2 of stage A upper heads; Ld2 to VCCR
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
   signoff run signoff/core.toml -j 3
   signoff sim signoff/core.toml ac --corner ss_hot --samples 0
   signoff sim signoff/core.toml ac --corner ss_hot --schematic --samples 0

The planted fault ``tests/faults/x1_strip_via.patch`` leaves out the via array under the
lower head of the second Rd1 strip. That strip then hangs from LC1 with an open end, and
LVS catches it.

Sign-off figures
----------------

From ``signoff run signoff/core.toml -j 3`` on the extracted layout (capacitance only): zero
DRC violations in the kit's deck, LVS matches every device and the 10 ports (each pair of
load strips and the two Re1 strips merge into one device), and the planted fault fails LVS.
The extraction holds 66.1 fF of wiring in all (core.wiring_fF), most of it on e1 and ea,
which Re1 and Re hold near VSS. Each fast node's share, summed over its capacitances to
every other net, is:

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Inside the npn13G2 cells
     - Previous drawing (eight Q1)
   * - B1
     - 3.91 fF
     - 1.70 fF
     - 5.21 fF
   * - X1 (C1)
     - 5.88 fF
     - 1.69 fF
     - 7.07 fF
   * - BA
     - 6.35 fF
     - 1.70 fF
     - 5.68 fF
   * - X2 (CA)
     - 4.38 fF
     - 1.69 fF
     - 4.22 fF

B1 and X1 fell with the Q1 row, which is 35.7 um long against 47 um before. B1 now meets
six emitter straps where it met eight, and its share to e1 fell from 2.06 fF to 1.52 fF.
BA rose by 0.67 fF, nearly all of it to VSS, because Rd2 of stage A is now two 2 um by
1.27 um strips where it was one 2 um by 0.5 um strip. BA carries two lower heads and two
drops to the base bus, and the block is one strip longer. X2 rose by 0.16 fF with the
wider 3 um strip of Rd1.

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
     - 29.29 GHz
     - 29.08 GHz
     - 28.92 GHz
     - 53.26 dBOhm
   * - ss_cold
     - 22.30 GHz
     - 22.06 GHz
     - 21.88 GHz
     - 51.95 dBOhm
   * - ss_hot
     - 19.92 GHz
     - 19.72 GHz
     - 19.57 GHz
     - 51.77 dBOhm
   * - ff_hot
     - no figure
     - no figure
     - no figure
     - no figure

At ff_hot the ac bench finds no operating point with this chain, with the schematic core as
well as the drawn one, so the run ends in SIGNOFF FAIL on bw_drawn alone
(``doc/failures/core-ff-hot-op.rst``). At the other three corners the row is met, with
2.57 GHz to spare at ss_hot and 110 uA.

The same chain with the schematic core, which has no wire load, gives 21.40 GHz dark and
21.02 GHz at 110 uA at ss_hot (``signoff sim signoff/core.toml ac --corner ss_hot
--schematic --samples 0 -j 2``), so the layout costs 1.45 to 1.48 GHz there, about
0.07 GHz per fF over the four fast nodes.

``signoff sim signoff/chapip.toml ac --corner tt --samples 0 -j 2`` simulates the extracted
core in the whole receiver and gives the same bandwidth (28.92 to 29.29 GHz) and Zt (53.26 to
53.92 dBOhm) as the tt row above.
