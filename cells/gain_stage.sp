* Chapip common-emitter gain stage (stages A and B)
* lrd2 sets Rd2 of the stage's own base node, lrd1 Rd1 of its collector node. Both are rppd
* strips 2 um wide: R = 260 Ohm/sq times l/w plus 35 Ohm of heads.
.subckt gain_stage B LB C LC E VSS lrd2=0.98u lrd1=0.98u

* Rd2 of the base node, to the previous stage's rail through Ld2
XRD2 B LB VSS rppd w=2u l={lrd2} b=0

* Q, Nx 8 in four instances at 0.75 mA each: gm 74 mS, Cpi 40 fF, Cmu 15 fF, fT 215 GHz
* (npn13g2_tt table, Nx 2 between 0.7 and 1 mA)
XQa C B E VSS npn13G2 Nx=2
XQb C B E VSS npn13G2 Nx=2
XQc C B E VSS npn13G2 Nx=2
XQd C B E VSS npn13G2 Nx=2

* Re 18 Ohm, 54 mV: about 65 mV of whole emitter drop with Q's own 3.6 Ohm, so the gain
* is Rd1 || Rd2 over about 30 Ohm (2.7 in stage A, 2.4 in stage B). It is rppd like the
* loads, so the gain holds over temperature, and 18 um wide for the kit's 1.2 mA/um.
XRE E VSS VSS rppd w=18.4u l=1u b=0

* Rd1 of the collector node, to this stage's rail through Ld1
XRD1 C LC VSS rppd w=2u l={lrd1} b=0

* wire load estimates
Cw_c C VSS 4f
Cw_b B VSS 3f
.ends gain_stage
