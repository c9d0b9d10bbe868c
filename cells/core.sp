* Chapip core: input stage and gain stage A, the drawn unit
.include tia_in.sp
.include gain_stage.sp

.subckt core IN B1 LT C1 LC1 BA LBA CA LCA VSS
Xin IN B1 C1 LT LC1 VSS tia_in
* stage A: Rd2 100 Ohm on X1, Rd1 146 Ohm on X2, Re 13 Ohm
Xga BA LBA CA LCA ea VSS gain_stage lrd2=0.50u lrd1=0.857u wre=25.4u

* wire load estimates, schematic only
* These stand in for the routing of B1, X1, BA and X2 until the core is drawn. The
* extracted netlist carries its own, so the drawn view must leave these four out.
Cw_b1 B1 VSS 3f
Cw_x1 C1 VSS 4f
Cw_ba BA VSS 3f
Cw_x2 CA VSS 4f
.ends core
