Stage B's loads and the coils alone could not mend the crossed corners
=====================================================================

Seen in scratch copies of the ac deck on 2026-12-20, the crossings on the schematic as in
``sweeps/crossed.toml`` and ss_hot with the extracted core. The crossings needed 0.75 dB
more Zt at ss_bcs_cold_low and 0.42 dB less peaking at ff_cold_low, and ss_hot had 0.57 GHz
of room over 19 GHz.

* X3's loads 5% higher, with its coils scaled by R squared: Zt at ss_bcs_cold_low went from
  49.75 to 50.11 dBOhm and ss_hot from 19.57 to 19.24 GHz. At 9% higher the ss_hot
  operating point failed with the NaN of ``doc/failures/core-ff-hot-op.rst``.
* Stage B's Rd2 (on X2) 12% higher: 0.22 dB more Zt for 0.76 GHz less at ss_hot, because
  the trim then lowers QA's current.
* The coils alone: every coil that lowers the peaking at ff_cold_low cost 1.9 to 2.7 GHz
  at ss_hot for each dB. A linear fit of all eleven coils and X3's loads, from the
  sensitivities of each, reached at best 18.83 GHz at ss_hot, 1.87 dB at ff_cold_low and
  50.41 dBOhm at ss_bcs_cold_low together.

Cause. Zt at that crossing is set by R_T, the HBTs' own emitter resistance and the
follower's loss, which the bias does not track with low rppd, and a higher load costs
bandwidth on its own node at ss_hot. Peaking at the cold fast corner and bandwidth at
ss_hot pull the same coils in opposite directions.

Fix. The follower's pull-down went to 1.2 kOhm, which gives Zt and bandwidth together,
and X3's loads were split (130 and 505 Ohm), so that Ls1 and the follower's base act as a
series-peaked branch. With these in the fit every target holds (``doc/crossed_corners.rst``).
