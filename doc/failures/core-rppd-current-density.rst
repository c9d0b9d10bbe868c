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

Fix. ``gain_stage`` takes the width of each load strip as well as its length (``wrd2``,
``wrd1``). Rd2 of stage A is now rppd w=4u l=1.27u, the same strip as Rd1 of X1, and the two
loads of X2 (Rd1 of stage A and Rd2 of stage B, 146 Ohm) are w=3u l=1.42u, which a scratch
op run of the strips alone at tt put within 0.2% of the old w=2u l=0.857u. At ff_hot the
X1 strips carry about 0.9 mA/um and the X2 strips about 0.9 mA/um. With the wider strips
``signoff sim signoff/chapip.toml ac --corner ss_hot --samples 0 --schematic`` (no wire
load on the core) gave bw 21.02 to 21.40 GHz and zt 51.81 to 52.47 dBOhm over 0 to 110 uA.
The core drawing follows the new sizes.
