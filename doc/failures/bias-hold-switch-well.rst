Hold switch did not conduct at mid-rail
=======================================

Seen in scratch copies of the wake bench at tt (schematic) with the VB1 feed gate held through
power-down. With a 100u NMOS and 100u PMOS transmission gate, the feed gate came back 4.5 mV
high after a wake-up and took several hundred nanoseconds to settle, so Q1 ran 5% low and the
stage currents ended 3.1% away from the operating point.

Cause. The feed gate sits at 0.6 to 0.73 V. The NMOS half has 0.76 V of gate drive with its
source 0.73 V above the substrate, and the PMOS half, with its well on VCC, has 0.73 V of
gate drive against 0.77 V of back bias. Both halves sit near threshold, so the closed gate is
a large resistance. Larger devices (100u against 20u) made it worse (3.1% against 2.7%),
because they add charge injection and no conduction.

Fix. The PMOS well is tied to the input side of the switch (the PG2 side for the feed gate,
the amplifier side for the pass gate), which removes its back bias. The feed gate then
settled with a time constant of about 150 ns, and the same scratch run reached t_ns 89 at tt.
In power-down the well rises to VCC with PG2, above the held side, so its diode stays reverse
biased. This fix is in the replica version only, which is not in the cell.
