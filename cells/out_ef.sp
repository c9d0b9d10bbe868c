* Chapip output emitter follower
.subckt out_ef B LB OUT VCC VSS

* Rd2 of X3's PIP network, 505 Ohm to VCCS through Ld2
XRD2 B LB VSS rppd w=2u l=3.614u b=0

* QF, Nx 8 in four instances, 3.2 mA at tt, nearly all of it through the load
* The 36 Ohm collector resistor drops 115 to 140 mV, so QF's Vce stays well inside 1.3 V at
* 1.575 V while X3 sits low enough for stage B's gain.
XRC VCC c VSS rppd w=10u l=1.115u b=0
XQa c B e VSS npn13G2 Nx=2
XQb c B e VSS npn13G2 Nx=2
XQc c B e VSS npn13G2 Nx=2
XQd c B e VSS npn13G2 Nx=2

* pull-down, 1.2 kOhm, 0.25 mA at 0.3 V
* A weak pull-down loads X3 less and loses less signal than the former 150 Ohm, which was
* worth about 0.4 dB of Zt and 0.35 GHz at ss_hot in the crossed-corner fit. The harness's
* pull-down replica must follow this geometry for the printed i_qf_ma.
XRPD e VSS VSS rppd w=1u l=4.35u b=0

* back-termination, 50 Ohm
XRBT e OUT VSS rppd w=6u l=0.88u b=0

* wire load estimates
Cw_e e VSS 5f
Cw_b B VSS 3f

* thermal nodes start at ambient, see doc/failures/core-ff-hot-op.rst
.nodeset v(xqa.t)=0 v(xqb.t)=0 v(xqc.t)=0 v(xqd.t)=0
.ends out_ef
