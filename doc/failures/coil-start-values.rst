Coil start values peaked by 2.9 dB
==================================

Seen in the first AC run of the chain (schematic, tt, ideal rails in place of the bias):
with every coil at its start value of 1.50, 0.86 and 0.80 times R^2 Cd, the response rose
2.9 dB above the midband before a resonance near 50 GHz, and X3 alone peaked by 4 dB at
50 GHz.

Cause. Cd was first estimated at 25 fF for every node, but an AC run of the chain gives 49
to 69 fF at the collectors and 69 to 85 fF at the next bases, so Cg/Cd is 1.2 to 1.7
rather than the 3 that the start values assume. The follower's base shows almost no
capacitance, so X3's coils had nothing to resonate against but the coil ends.

Fix. All eleven coils were fitted together to a third-order Butterworth response with a
30 GHz corner (0.5 GHz to 75 GHz, with a penalty on any rise above 0.3 dB), with the coil
series resistance and end capacitance in place. The result is given in cells/chapip.sp as a
fraction of the start value of each coil, taken with the Cd measured in that run.
