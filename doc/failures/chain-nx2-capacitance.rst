Collector capacitance of Nx 2 instances held the bandwidth at 17 GHz
====================================================================

Seen in the ac bench at ss_cold on the schematic (``signoff sim signoff/chapip.toml ac
--corner ss_cold --samples 0``): 17.28 GHz dark, 16.69 GHz at 110 uA. A probe of every
node showed X2 as the slowest network, falling 4 dB by 15 GHz.

Cause. Stages A and B were each four Nx 2 instances at 0.75 mA an instance, far below the
current of peak fT. Each instance brings about 4 fF of Cmu and 3.5 fF of Ccs to its
collector whatever its current, and Cmu comes back on the base multiplied by the stage
gain, so X1 and X2 carried 30 fF or more of device capacitance.

Fix. Stages A and B use Nx 1 instances. With the same coils and currents the bandwidth at
ss_cold rose to 31.6 GHz, but Zt fell by 2.6 dB (see the next note).
