Stage-current probe lost in the extracted core
==============================================

Seen in the first ``signoff sim signoff/core.toml ac --corner tt`` with the drawn core:
ngspice found a singular matrix at ``xdut.xcore.xin.e1`` and no operating point.

Cause. The harness read Q1's current from ``v(xdut.xcore.xin.e1)``, the emitter node inside
``tia_in``. The extracted core is flat, so that node is ``xin_e1`` in it, and signoff renames
probes of this kind only for a cell that the deck instantiates itself. Our decks instantiate
``chapip`` and reach the core through ``cells/chapip.sp``, so the probe named a new, floating
node.

Fix. ``tia_in`` takes its emitter node as a port ``E``, as ``gain_stage`` already does, and
the core names it ``e1``. ``v(xdut.xcore.e1)`` is then the same node in the schematic and in
the extracted netlist, and the harness and the op bench use it.
