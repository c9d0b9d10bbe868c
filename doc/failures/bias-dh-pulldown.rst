A base left high in power-down
==============================

Seen in the pwdn bench at tt (``signoff sim signoff/chapip.toml pwdn --corner tt``,
schematic) once the new diode XQDH of the VCCR reference drop was added to its list of HBT
bases: vbase_max_mv read 491 mV against the 50 mV of the specification.

Cause. XQDH hangs between the PMOS source XMDR and DREF. In power-down XMDR is off, and its
leakage holds the diode's base and collector about one junction drop above DREF, with no
pull-down to take it lower.

Fix. XMD6 pulls DH to VSS from PDS, like the other nodes of the regulator. The pwdn bench now
gives 0.0002 mV at tt, 0.016 mV at ss_hot and 0.009 mV at ff_hot.
