Core layout
===========

The drawn core holds the input stage (``tia_in``) and gain stage A (``gain_stage``), every
device of ``cells/core.sp`` and no coil. ``layout/core.py`` draws it with gdstk and writes
``build/core.gds``. The resistors and the substrate taps are the kit's PCells (library
SG13_dev), built through KLayout's Python module one PCell at a time and read back into
gdstk. The routing is short straight Metal1 and Metal2, placed by hand in the script.

.. image:: core_layout.png

The core is 82.7 um by 21.2 um. The sizes are a short table at the top of ``core.py`` and
follow the schematic: when a resistor, an HBT count or an Nx changes in ``cells/``, the
same number is changed there and ``make core`` redraws the rest.

Floorplan
---------

The two stages sit side by side, with the signal running from west to east:

* R_T at the west edge, below the west end of the Q1 row, between the IN and LT ports.
* Q1, four Nx 2 instances in one row. Neighbours share the substrate ring, so the pitch is
  7.65 um. The collector bus (X1) runs on Metal1 along the top of the row, the base bus (B1)
  along the bottom and out to the west edge, and the emitters share one Metal2 bus.
* The X1 and BA loads between the rows (see below), with C1, LC1, LBA and BA on the top edge.
* QA, four Nx 2 instances, drawn as the Q1 row. BA comes in along the bottom of the row.
* Rd1 of X2 east of the QA row, with CA and LCA on the east edge.
* Re1 and Re under their rows. One 0.8 um Metal2 strap per HBT runs from the emitter bus
  to a plate over the resistor's upper head, so every HBT sees the same emitter path.
* The VSS bus along the south edge, on a row of ptap1 substrate ties.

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

The strips share their width but not their length, because the schematic sizes Rd2 at
l=0.5u. Strips of one length as well would need Rd2 re-sized to a multiple of the Rd1 unit
in the schematic.

Q1's four instances share one emitter bus and QA's four another, as in the schematic. No
device uses ``m``.

The npn13G2 cells
-----------------

``sg13g2_pr.gds`` holds the npn13G2 at Nx 1 only, and our HBTs are Nx 2. ``core.py`` takes
the cell from ``sg13g2_pr.gds`` where Nx is 1, and otherwise the KLayout PCell. At Nx 1 the
PCell is the same as the stored cell on every drawn layer (compared by XOR). Before the core
was drawn, one Nx 2 PCell with a ptap1 beside it was checked in a one-device configuration
outside the project with ``signoff extract`` and ``signoff run --only drc,lvs,pex``: it
came out as one ``npn13g2 nx=2`` device, matched the schematic with no DRC violation, and
failed LVS as it must when the C and B labels were swapped. The same held turned by 180
degrees and mirrored. So the reported trouble with Nx above 1 (m copies, or a missed
device) did not appear at le=0.9u.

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
   signoff run signoff/core.toml
   signoff sim signoff/core.toml ac --corner ss_cold --samples 0

The planted fault ``tests/faults/x1_strip_via.patch`` leaves out the via array under the
lower head of the second Rd1 strip. That strip then hangs from LC1 with an open end, and
LVS catches it.

Sign-off figures
----------------

From ``signoff run signoff/core.toml`` on the extracted layout (capacitance only): zero DRC
violations in the kit's deck, and LVS matches 14 devices and 10 ports. The extraction holds
46.97 fF of wiring in all. Each node's share, summed over its capacitances to every other
net, is:

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Former estimate
   * - B1
     - 3.96 fF
     - 3 fF
   * - X1 (C1)
     - 6.27 fF
     - 4 fF
   * - BA
     - 5.73 fF
     - 3 fF
   * - X2 (CA)
     - 4.63 fF
     - 4 fF

About 2.2 fF of each base node and 2.4 fF of each collector node is the metal inside the
four npn13G2 cells themselves (from the one-device extraction above, times four), which the
estimates left out.

bw_drawn, the bandwidth with the extracted core in the whole receiver, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - bw_drawn
     - Zt
   * - tt
     - 26.89 GHz
     - 54.43 dBOhm
   * - ss_cold
     - 16.79 GHz
     - 53.78 dBOhm
   * - ss_hot
     - no figure
     -
   * - ff_hot
     - 35.29 GHz
     - 53.64 dBOhm

The row misses at ss_cold. The same chain with the schematic core and no wire load on it
gives 18.37 GHz there (``signoff sim signoff/core.toml ac --corner ss_cold --schematic
--samples 0``), so the layout costs 1.58 GHz, about 0.077 GHz per fF over the four nodes.
The chain has to reach the plan's 22 GHz at the worst corner on the schematic before the
drawn core can meet 17 GHz. At ss_hot the ac bench finds no operating point with the
extracted core (``doc/failures/core-ss-hot-op.rst``). Both stand in ``signoff/pending``.
