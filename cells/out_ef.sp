* Chapip output emitter follower
.subckt out_ef B LB OUT VCC VSS

* Rd2 of X3's PIP network, 166 Ohm to VCCS through Ld2
XRD2 B LB VSS rppd w=2u l=1.011u b=0

* QF, Nx 8 in four instances, 5.6 mA at tt
* The 20 Ohm collector resistor drops 110 to 140 mV, so QF's Vce stays near 1.05 V at
* 1.575 V while X3 sits low enough for stage B's gain.
XRC VCC c VSS rppd w=10u l=0.5u b=0
XQa c B e VSS npn13G2 Nx=2
XQb c B e VSS npn13G2 Nx=2
XQc c B e VSS npn13G2 Nx=2
XQd c B e VSS npn13G2 Nx=2

* pull-down, 150 Ohm, 2.2 mA at 0.33 V, 3 um wide for the kit's 1.2 mA/um of rppd
XRPD e VSS VSS rppd w=3u l=1.46u b=0

* back-termination, 50 Ohm
XRBT e OUT VSS rppd w=6u l=0.88u b=0

* wire load estimates
Cw_e e VSS 5f
Cw_b B VSS 3f
.ends out_ef
