Coils scaled from the first cut peaked at the fast corner
=========================================================

Seen in the ac runs at tt and ff_hot after the chain resize, on the schematic, with the
first-cut coils scaled by the square of each node's resistance: 1.9 dB of peaking at tt and
4.2 to 5.5 dB at ff_hot, while ss_cold and ss_hot stayed below 0.4 dB.

Cause. The Nx 1 devices left far less capacitance on every node, so the first-cut coils
were too large for them. The fast corner also has 10% less resistance (bcs) and about 1.4
times the stage currents of ss_hot, so the same coil peaks much more there than at the slow
corners.

Fix. The eleven coils were fitted again, together, to the widest bandwidth at ss_hot with
the peaking at ff_hot held to the limit given in the chain note. Because the stage currents
at ff_hot are the first cut's bias figures, the fit will move once the bias holds them to
their targets.
