A crossed-corner fit without mismatch lost sample 9 at ss_hot
==============================================================

Seen with the first refit of the coils, X3's loads (138 and 456 Ohm) and the 1.2 kOhm
pull-down, fitted on ss_hot at 110 uA and the two crossings only. The ac bench gave 20.38
to 20.97 GHz at ss_hot, 1.15 to 1.20 dB at ff_cold_low and 51.21 dBOhm at ss_bcs_cold_low,
but ``signoff sim signoff/chapip.toml ac --corner ss_hot`` (10 samples) gave 16.38 GHz in
sample 9 at 110 uA, under the 17 GHz of bw_mismatch_slow, where the previous chain had
17.45 GHz.

Cause. In sample 9 Q1 runs at 6.3 mA with the light, and the trim lifts QB to 4.7 mA. The
fit had cut L_T to 0.32 of its start value and relied on X1's peaking to carry the input
node, and had raised X3's load by 27%. A node probe of that sample showed the input node at
16.6 GHz (17.8 before) and stage B's transfer down to 13 GHz, since X3 sat low enough for
QB to near saturation.

Fix. Sample 9 at 110 uA joined the fit with a floor of 17.6 GHz. The fit then kept more of
L_T and moved X3's split further (130 and 505 Ohm), and the ten samples give 18.79 to
21.63 GHz at ss_hot.
