Wake-up boost drew 45 uA in power-down
======================================

Seen in a scratch power-down transient at tt: the supply current was 45 to 52 uA with PWDN
high, against the specification's 10 uA at ff_hot.

Cause. The boost PMOS on VB1 takes its gate from BS, which power-down pulls to VSS, so the
boost was fully on and fought the VB1 pull-down.

Fix. A PMOS switch driven by PWDN sits in series with the boost. The power-down current is
1.4 uA at tt (scratch run) and 0.086 uA at ff_hot (pwdn bench).
