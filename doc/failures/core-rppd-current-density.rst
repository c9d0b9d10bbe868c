Rd2 of stage A carries more current than rppd allows
=====================================================

Seen while redrawing the core for the re-sized chain. Rd2 of stage A (rppd w=2u l=0.5u,
100 Ohm, BA to LBA) takes half of Q1's current, 264 mV over 100 Ohm or 2.6 mA at tt
(``doc/chain.rst``). That is 1.32 mA per um of width against the kit's limit of about
1.2 mA/um, and about 1.85 mA/um at ff_hot, where the stage currents run 1.4 times higher.
Rd1 of X2 (w=2u, 1.7 mA at tt) comes to about 1.2 mA/um at ff_hot. The emitter resistors
(0.10 and 0.13 mA/um at tt) and Rd1 of X1 (0.66 mA/um) are well inside it.

Cause. ``gain_stage`` draws Rd2 and Rd1 as 2 um strips and sets only their lengths, which
suited stage B's lighter loads. Stage A's Rd2 sits on X1 at the input stage's 5 mA.

Not fixed in the layout, because LVS holds the drawn width to the schematic's within 1%.
The fix is in the schematic: Rd2 of stage A as rppd w=4u l=1.27u (the same 100 Ohm as Rd1
of X1, and 0.66 mA/um), which needs a width parameter on ``gain_stage``. The two loads of
X1 would then be identical pairs of strips, interleaved A B A B. The larger strip adds some
capacitance to BA, so bw_drawn at ss_hot must be checked again afterwards.
