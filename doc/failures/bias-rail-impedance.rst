Rail impedance shaped the response
==================================

Seen in a scratch copy of the ac run at tt (schematic): with ideal 10 nF on VB1 the 1.2 dB
bump at 200 to 300 MHz and the 0.94 dB of peaking went away and gd_ripple_ps fell from 52 to
8, with VCCR stiff as well a 2.2 dB dip at 30 MHz went away, and with VB1, VCCR and VCCS stiff
gd_ripple_ps was 2. This is not fixed.

Cause. A scratch AC run at tt with a test current into each rail gives the output impedance of
both buffers. VB1 is 0.41 Ohm at 10 kHz and rises to 10 Ohm at 100 MHz and 12.9 Ohm at
316 MHz, where the 30 pF finally takes over. VCCR is 0.08 Ohm at 10 kHz and rises to 25 Ohm at
32 MHz, because the pass gate pole limits the loop and the 200 pF resonates with the inductive
output. The signal current of Q1 and stage A flows through VCCR, and that of the photodiode
through VB1, so both peaks reach the response.

Next step. Each rail needs an output that stays resistive up to the frequency where its own
capacitor takes over, which a shunt npn loop can do and a PMOS pass device cannot. Merely
adding MIM to VB1 (100 to 400 pF) moved the bump down to 100 MHz instead.

Later attempts. An npn emitter follower on VB1 (collector on VCC) would give a resistive
output, but its base would have to sit a Vbe above VB1, about 1.75 V at ss_cold, above the
1.425 V supply, so it was not built. A diode replica of the input stage (four Nx=2 units
with a copy of Re1) carrying 5 mA, with 150 pF on VB1 and no loop, was run in a scratch copy
of the cell (schematic, tt, test current into each rail). VB1 is then 15.5 Ohm from 10 kHz to
1 MHz, 13.3 Ohm at 32 MHz, 3.2 Ohm at 316 MHz and 0.5 Ohm at 2 GHz, with no peak. That is
above the 5 Ohm aimed for, but resistive, and with it the ac bench (scratch copy of the
project, schematic) gave peaking 0.16 to 0.23 dB at tt, ss_cold and ss_hot, and bw 17.1 GHz
at ss_cold and 18.3 GHz at ss_hot. A 5 Ohm replica would need about 15 mA. VCCR was left as
it is and still peaks at 31 Ohm near 13 MHz. This version is not in the cell (see
``bias-wake-time.rst``, version D).
