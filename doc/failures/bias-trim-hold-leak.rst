Held trim state drained in power-down
=====================================

Seen in a scratch wake-up transient at tt: the voltage held on C_T fell from 82 mV to 2 mV
during 500 ns of power-down, and REF came back 18 mV high.

Cause. In power-down SENSE is 0 V while TRIM sits near 1 V, so the trim amplifier's input
PMOS conducts backwards from TRIM into its own source network.

Fix. A transmission gate (EN and PWDN) between the amplifier output and TRIM isolates C_T in
power-down. After the fix C_T held 78 of 82 mV, and VCCR returned within 1 mV of its value
before power-down.
