* Chapip common-emitter gain stage (stages A and B)
* lrd2 and wrd2 set Rd2 of the stage's own base node, lrd1 and wrd1 Rd1 of its collector
* node, rppd strips of 260 Ohm/sq plus 70 Ohm um of heads over their width. Each strip
* carries half of its node's stage current, and its width keeps that below the kit's
* 1.2 mA/um of rppd at ff_hot. wre sets the width of Re, a 1 um long rppd strip of
* 330 Ohm um over its width.
.subckt gain_stage B LB C LC E VSS lrd2=0.98u wrd2=2u lrd1=0.98u wrd1=2u wre=18.4u

* Rd2 of the base node, to the previous stage's rail through Ld2
XRD2 B LB VSS rppd w={wrd2} l={lrd2} b=0

* Q, six Nx 1 instances at 0.55 mA each (npn13g2_tt table): 13 fF of Cmu and 13 fF of Ccs
* in all, half of what Nx 2 instances bring. Each Nx 1 instance has 28.5 Ohm of internal
* emitter resistance, so six of them add 4.75 Ohm to Re.
XQa C B E VSS npn13G2 Nx=1
XQb C B E VSS npn13G2 Nx=1
XQc C B E VSS npn13G2 Nx=1
XQd C B E VSS npn13G2 Nx=1
XQe C B E VSS npn13G2 Nx=1
XQf C B E VSS npn13G2 Nx=1

* Re, rppd like the loads so that the gain holds over temperature
XRE E VSS VSS rppd w={wre} l=1u b=0

* Rd1 of the collector node, to this stage's rail through Ld1
XRD1 C LC VSS rppd w={wrd1} l={lrd1} b=0

* thermal nodes start at ambient, see doc/failures/core-ff-hot-op.rst
.nodeset v(xqa.t)=0 v(xqb.t)=0 v(xqc.t)=0 v(xqd.t)=0 v(xqe.t)=0 v(xqf.t)=0
.ends gain_stage
