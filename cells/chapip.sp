* Chapip top level: core, gain stage B, follower, bias and every coil
* gain_stage comes in through core.sp; a second .include of it confuses ngspice's instance parameters.
.include coil.sp
.include core.sp
.include out_ef.sp
.include bias.sp

.subckt chapip IN OUT PWDN VCC VSS

Xbias PWDN sense vb1 vccr vccs VCC VSS bias

* input pi network: PD and IN, L_in, Q1 base
* Coil values are given as a fraction of the start value 1.50, 0.86 or 0.80 times R^2 Cd,
* with Cd and Cg from an AC run of the chain at tt (coil ends not counted).
* L_T 1.04 x, L_in 0.45 x (R 50 Ohm, Cd 80 fF)
XLT lt vb1 VSS coil L=0.166n
XLIN IN b1 VSS coil L=0.078n

Xcore IN b1 lt x1 lc1 ba lba x2 lca VSS core

* X1: Ld1 0.48 x, Ls1 0.09 x, Ld2 0.76 x (R 100 Ohm, Cd 55 fF, Cg 85 fF)
XLD1_1 lc1 vccr VSS coil L=0.21n
XLS1_1 x1 ba VSS coil L=0.043n
XLD2_1 lba vccr VSS coil L=0.623n

* X2: Ld1 0.21 x, Ls1 0.50 x, Ld2 0.25 x (R 162 Ohm, Cd 49 fF, Cg 69 fF)
XLD1_2 lca vccr VSS coil L=0.216n
XLS1_2 x2 bb VSS coil L=0.551n
XLD2_2 lbb vccr VSS coil L=0.485n

* stage B: Rd2 162 Ohm on X2, Rd1 144 Ohm on X3, load on VCCS
Xgb bb lbb x3 lcb sense VSS gain_stage lrd2=0.98u lrd1=0.84u
* stage B's wire load estimates; the core's come from its extracted layout
Cw_x3 x3 VSS 4f
Cw_bb bb VSS 3f

* X3: Ld1 0.23 x, Ls1 0.06 x, Ld2 0.49 x (R 144 Ohm, Cd 69 fF, Cg near 0)
XLD1_3 lcb vccs VSS coil L=0.266n
XLS1_3 x3 bf VSS coil L=0.078n
XLD2_3 lbf vccs VSS coil L=1.05n

Xef bf lbf OUT VCC VSS out_ef

* VCC decoupling, 49 pF of MIM
XCD1 VCC VSS cap_cmim w=90u l=90u
XCD2 VCC VSS cap_cmim w=90u l=90u
XCD3 VCC VSS cap_cmim w=90u l=90u
XCD4 VCC VSS cap_cmim w=90u l=90u
.ends chapip
