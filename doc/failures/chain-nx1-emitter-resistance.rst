Nx 1 instances cost 2.6 dB of transimpedance
============================================

Seen in the same ss_cold ac run as the Nx 1 change of stages A and B: Zt fell from 53.8 to
51.1 dBOhm.

Cause. The kit's npn13G2 has an internal emitter resistance of 7.13 Ohm times 4/Nx, so an
Nx 1 instance carries 28.5 Ohm. Four of them add 7.1 Ohm to the emitter of each gain stage,
next to an Re of 13 to 20 Ohm, and the same resistance takes DC headroom out of VCCR.

Fix. Stages A and B are six Nx 1 instances (4.75 Ohm in all), and stage B's load on VCCS,
which is not bound by the regulator's dropout, was raised.
