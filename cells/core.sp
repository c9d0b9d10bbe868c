* Chapip core: input stage and gain stage A, the drawn unit
.include tia_in.sp
.include gain_stage.sp

.subckt core IN B1 LT C1 LC1 BA LBA CA LCA VSS
Xin IN B1 C1 LT LC1 e1 VSS tia_in
* stage A: Rd2 100 Ohm on X1, Rd1 146 Ohm on X2, Re 13 Ohm
Xga BA LBA CA LCA ea VSS gain_stage lrd2=0.50u lrd1=0.857u wre=25.4u
.ends core
