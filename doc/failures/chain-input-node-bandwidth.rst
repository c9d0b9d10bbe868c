The input node held the slow corners near 18 GHz
================================================

Seen on the schematic with the core wire estimates (B1 4.0 fF, X1 6.3 fF, BA 5.7 fF,
X2 4.6 fF): the worst-corner bandwidth was 17.94 GHz (ss_hot, 110 uA) with the coils of
the first resize, and 18.37 GHz after the coils were fitted at all four corners together
(``signoff sim signoff/chapip.toml ac --corner ss_hot --samples 0 --schematic``). The
plan asks for 22 GHz before drawing.

Cause. The input node was the slowest network. Probing every node at ss_hot with 110 uA,
V(IN) over the photocurrent was already 3.4 dB down at 15 GHz and 5.4 dB down at 20 GHz,
and the later stages made up for it with peaking (X1 rose 1.5 to 1.8 dB over 15 to
20 GHz). The photodiode, R_T and the capacitance of Q1's eight instances on B1 and X1 set
that pole. The coils could not move it, because ff_hot already peaked by 1.4 dB with them.

Fix. Q1 went to six Nx 1 instances (the VB1 replica to three Nx 2) and Re1 to 5 Ohm, and
the coils were fitted again. The same run gave 20.12 GHz at ss_hot and 22.08 GHz at ss_cold.
That is still short of the 22 GHz target at ss_hot, with ff_hot peaking by 1.44 dB, so the
fast corner still holds the coils (see the chain note).
