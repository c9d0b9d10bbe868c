* Chapip core: input stage and gain stage A, the drawn unit
.include tia_in.sp
.include gain_stage.sp

.subckt core IN B1 LT C1 LC1 BA LBA CA LCA VSS
Xin IN B1 C1 LT LC1 e1 VSS tia_in
* stage A: Rd2 100 Ohm on X1 (the strip of Rd1 in tia_in), Rd1 146 Ohm on X2, Re 13 Ohm
Xga BA LBA CA LCA ea VSS gain_stage lrd2=1.27u wrd2=4u lrd1=1.42u wrd1=3u wre=25.4u
.ends core
