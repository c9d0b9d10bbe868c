* Chapip output emitter follower
.subckt out_ef B LB OUT VCC VSS

* Rd2 of X3's PIP network, 144 Ohm to VCCS through Ld2
XRD2 B LB VSS rppd w=2u l=0.84u b=0

* QF, Nx 8 in four instances: about 6 mA, 4 mA of it into the load, gm 110 mS
* (npn13g2_tt table, Nx 2 at 1.5 mA)
XQa VCC B e VSS npn13G2 Nx=2
XQb VCC B e VSS npn13G2 Nx=2
XQc VCC B e VSS npn13G2 Nx=2
XQd VCC B e VSS npn13G2 Nx=2

* pull-down, 210 Ohm, 2 mA at 0.42 V, 3 um wide for the kit's 1.2 mA/um of rppd
XRPD e VSS VSS rppd w=3u l=2.16u b=0

* back-termination, 50 Ohm
XRBT e OUT VSS rppd w=6u l=0.88u b=0

* wire load estimates
Cw_e e VSS 5f
Cw_b B VSS 3f
.ends out_ef
