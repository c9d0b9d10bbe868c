Trim at the top of its range at ff_hot
======================================

Seen while looking for the cause of the missing ff_hot operating point
(``core-ff-hot-op.rst``). A DC sweep of the light from 0 to 110 uA in a scratch copy of the ac
deck at ff_hot (bias version 2, extracted core) converged at every point, but SENSE sat at 79
to 84 mV against DREF's 88 mV over the whole sweep, with TRIM at 0.80 to 0.85 V and QB about
10% low. The trim loop was not regulating there.

Cause. The trim source XMTR is a PMOS with 1.3 kOhm from VCC in its source, so a fixed TRIM
gives more current the higher the supply, about 90 uA more at 1.575 V than at 1.425 V. The
trim amplifier's output cannot rise above about 0.85 V, because the sources of its PMOS pair
sit near 0.96 V (SENSE plus a gate-source voltage) whatever feeds its tail. At ff_hot the
loop needed a little less trim current than it could get with TRIM at that limit. With the
loop at the end of its range the operating-point search failed between 50 and 100 uA, and
forcing TRIM in a scratch copy made it converge at once.

Attempts, each in scratch copies of the ac and op decks at the four corners (schematic bias,
extracted core), and for the last three also with ``signoff sim signoff/chapip.toml ac``
with mismatch:

1. The amplifier's tail fed from VCC instead of VCCR: the output limit did not move, since
   it is set by the pair's sources.
2. An NMOS trim sink referred to VSS (200u/0.5u with 0.8 kOhm, XMRA raised to 180 uA) in place
   of the PMOS source: TRIM sits at 0.62 to 0.77 V at every corner and light, with every
   device in the trim far from saturation, but its gain is twice the source's, so the trim
   corner rose to 178 to 254 kHz. With the amplifier's degeneration raised to 166 kOhm the
   corner came back to 29 to 103 kHz, but then the amplifier's load mismatch, multiplied by
   the degeneration, spread QB over 2.3 to 5.8 mA in the tt mismatch samples. With the
   amplifier as in version 2 and C_T at 20 pF the corner was 28 to 98 kHz and every tt and
   slow mismatch sample converged, but the op, stab and startup benches lost their ff_hot and
   ss_cold operating points, and startup_live rose to 110 to 173%, because C_T now starts
   from 0 V in a supply ramp.
3. An undegenerated amplifier with large devices and a 0.8 uA tail (with the sink): trim
   corner 77 to 245 kHz and one tt sample with QB at 0.47 mA.
4. The PMOS source kept, with its source resistor (and that of the matching VTH diode) raised
   from 1.3 to 2.1 kOhm: ff_hot converged at every light in ac and op, but bias headroom fell
   to 9 mV at ss_cold and -82 mV at ss_hot, since XMTR then has too little drain voltage at
   1.425 V.

Fix. The source resistors are 1.7 kOhm (l=65u). TRIM then sits about 50 mV below the
amplifier's limit at ff_hot, the nominal ff_hot operating point converges at 0, 60 and
110 uA in the ac, noise and eye benches, and bias headroom is 24 mV at ss_cold in the op bench
(-62 mV at ss_hot and -27 mV at ff_hot, both missed as before; scratch runs with the chain
before its crossed-corner refit). Convergence elsewhere is in ``core-ff-hot-op.rst``. The lasting fix is a trim element referred to VSS with an amplifier
whose offset and gain are both small; attempt 2 shows the pieces.
