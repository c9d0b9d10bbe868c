Light pushed VCCR into dropout at ss_hot
========================================

Seen in an ac run at ss_hot with 110 uA of average photocurrent, on the schematic, during
the chain resize (Q1 as eight Nx 1 instances, Rd of X1 at 108 Ohm, Rd of X2 at 178 Ohm):
VCCR rose to 1.223 V, the trim could no longer hold stage B, and QB ran at 3.86 mA against
3.55 mA dark.

Cause. VCCR must sit at QA's Vbe plus its emitter drop plus X1's load drop. Both drops are
PTAT and the load drop grows most at 85 C, and the light raises Q1's current, which the
trim loop passes on to VCCR with a gain of RL2 over (RL2 minus QA's emitter resistance).
That left less than the 0.2 V of dropout that the regulator needs after the supply feed.

Fix. X1's loads went back to 100 Ohm and QA's Re to 13 Ohm, so that QA's emitter drop plus
X1's load drop equals QB's emitter drop plus X2's load drop at about 0.29 V at tt. The
largest VCCR over the corners and light is given in the chain note.
