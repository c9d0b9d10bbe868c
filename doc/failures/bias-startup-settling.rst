Trim wound up during the supply ramp
====================================

Seen in the startup bench (schematic, ``signoff sim signoff/chapip.toml startup --corner C
--samples 0``): live_err_pct was 2.25% at ss_cold and 4.26% at ss_hot. 2 us after the ramp QB
was 4% high and QA 4% low at ss_hot, and the error was still 2.4% after the power-down cycle.

Cause. We followed the trim node and the stage currents through the ramp in scratch copies of
the startup bench at ss_hot and ss_cold. The trim amplifier starts at about 10.5 us, as soon as
VCCR can feed its tail, but the chain is not biased until VCC is near 1.1 V. Until then SENSE
sits well below DREF (13.5 mV against 49 mV at 12 us, ss_hot), and there is no trim setting
that balances it (op sweeps below 1.3 V give settings from -220 mV to +35 mV). The amplifier
integrates that error and winds TRIM up against VTH, to 76 mV at 16 us where the operating
point needs 52 mV. From there the loop comes back at its small-signal rate, which at ss_hot
is the slowest of the four corners (lf_corner_khz 24, a time constant of about 5 us), and
2 us after the ramp it is still 8 mV off. At ss_hot one millivolt of trim moves QB by about
0.45%, so the loop must be within about 4 mV by then.

The operating point itself hardly moves with the supply near the top of the ramp. In op sweeps
of the supply the trim setting stays within 0.5 mV from 1.4 V to 1.5 V at ss_hot (2.5 mV lower
at 1.35 V) and within 0.4 mV from 1.3 V to 1.5 V at ss_cold, so the error is the wind-up and not
a slow approach to a moving target.

Partial fix. DREF's 50 uA now flows through a diode (XQDH) from XMDR, so XMDR has less
headroom early in the ramp and DREF comes up later, closer to the chain. XMDR is 65u instead
of 62.5u to keep the current at the lower drain voltage. The wind-up peak at ss_hot falls from
76 mV to 71 mV. live_err_pct is now 0.78% at tt, 1.79% at ss_cold, 2.83% at ss_hot and 1.91%
at ff_hot (startup bench, one corner a run). ss_hot still misses the 2% limit, and ff_hot has
lost margin (0.68% before), because there the trim ends the ramp below its setting and the
diode moves it further below. Every other row stayed met at all four corners.

Attempts that fell short, all on scratch copies of the startup bench (live_err_pct) and, where
the loop got faster, of the ac bench (lf_corner_khz, which must stay below 100 kHz):

.. list-table::
   :header-rows: 1

   * - Change
     - ss_cold
     - ss_hot
     - Why it fell short
   * - Degeneration halved (XRGS, XRGR 40u)
     - 1.95
     - 4.21
     - Settles faster near balance but winds up as much.
   * - Degeneration at 20u and 10u
     - 1.74, 1.63
     - 4.07, 3.97
     - lf_corner 118 and 127 kHz at ff_hot.
   * - Tail resistor halved (XRTT 120u)
     - 2.77
     - 5.17
     - A faster loop also winds up faster.
   * - XMTR and XMV doubled (400u)
     - 12.9
     - 10.7
     - Much worse, not followed further.
   * - Extra PMOS pair whose tail is fed from the supply slope (20 pF from VCC)
     - about 2.6
     - about 8
     - Fast only during the ramp, so it speeds up the wind-up too.
   * - Trim amplifier held off until 15, 17 or 19 us (ideal switch, scratch only)
     - 3.6, 2.5, 3.3
     - 4.6, 4.9, 4.5
     - No wind-up, but the cold-start trim (about 38 mV) is 14 mV short at ss_hot and the loop
       can't close that in 2 us.
   * - Diode plus 4 kOhm in the DREF feed (XMDR 66u)
     - 1.65
     - 2.29
     - The wind-up reverses at tt (3.36) and ff_hot (5.45).
   * - Diode feed with the degeneration halved
     - 1.36
     - 2.89
     - lf_corner 103 kHz at ff_hot.

A full fix needs the trim amplifier held off until the chain is biased (a supply-good or
chain-up signal, which the cell does not have) together with a faster loop for the first
microseconds after release, since the cold-start trim (about 38 mV) is up to 28 mV from the
setting across the corners (10 mV at ff_hot, 52 mV at ss_hot). The loop must return to its
slow rate once settled.
