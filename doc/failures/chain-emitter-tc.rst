Transimpedance fell 3.6 dB from cold to hot
===========================================

Seen in the ac bench at the slow corners on the schematic (``signoff sim
signoff/chapip.toml ac --corner ss_cold --samples 0``, and the same at ss_hot): with the
first-cut chain, Zt was 53.80 dBOhm at ss_cold and 50.23 dBOhm at ss_hot.

Cause. The emitter resistors Re1 and Re were rsil (TC1 +3100 ppm/K) while every load was
rppd (TC1 +170 ppm/K), so each stage's gain, a ratio of load to emitter resistance, fell as
the emitter resistors warmed up.

Fix. Re1, Re and their copies in the bias (the Re1 copy in the VB1 replica and the DREF
resistor) are rppd. With nothing else changed the same runs gave 53.18 dBOhm at ss_cold
and 52.86 dBOhm at ss_hot.
