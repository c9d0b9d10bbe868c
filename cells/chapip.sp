* Chapip top level: core, gain stage B, follower, bias and every coil
* gain_stage comes in through core.sp; a second .include of it confuses ngspice's instance parameters.
.include coil.sp
.include core.sp
.include out_ef.sp
.include bias.sp

.subckt chapip IN OUT PWDN VCC VSS

Xbias PWDN sense vb1 vccr vccs VCC VSS bias

* input pi network: PD and IN, L_in, Q1 base
* Each coil is given as a fraction of its start value, 1.50, 0.86 or 0.80 times R^2 Cd for
* Ld2, Ls1 and Ld1. Cd is the collector capacitance of the npn13g2_ss_hot table at the
* stage's current, plus the wire estimate and the ends of the coils on that node, taken
* with eight Q1 instances so that the fractions compare with the first fit. The coils
* were fitted at all four corners together for the widest bandwidth at the slow corners with
* at most 1.45 dB of peaking at any corner. ff_hot holds the peaking and sets the fit.
* L_T 0.70 x of the Ld1 value, L_in 0.40 x (R 50 Ohm, Cd 81 fF)
XLT lt vb1 VSS coil L=0.1126n
XLIN IN b1 VSS coil L=0.0691n

Xcore IN b1 lt x1 lc1 ba lba x2 lca VSS core

* X1: Ld1 0.65 x, Ls1 0.26 x, Ld2 1.58 x (R 100 Ohm, Cd 41 fF)
XLD1_1 lc1 vccr VSS coil L=0.2152n
XLS1_1 x1 ba VSS coil L=0.0927n
XLD2_1 lba vccr VSS coil L=0.981n

* X2: Ld1 0.42 x, Ls1 1.18 x, Ld2 0.30 x (R 146 Ohm, Cd 38 fF)
XLD1_2 lca vccr VSS coil L=0.2728n
XLS1_2 x2 bb VSS coil L=0.826n
XLD2_2 lbb vccr VSS coil L=0.37n

* stage B: Rd2 146 Ohm on X2, Rd1 166 Ohm on X3, Re 20 Ohm, load on VCCS
* Its wire load estimates stay here, because gain_stage also serves stage A in the core.
Xgb bb lbb x3 lcb sense VSS gain_stage lrd2=1.42u wrd2=3u lrd1=1.011u wre=16.5u
Cw_bb bb VSS 3f
Cw_x3 x3 VSS 4f

* X3: Ld1 0.51 x, Ls1 0.29 x, Ld2 0.26 x (R 166 Ohm, Cd 33 fF)
XLD1_3 lcb vccs VSS coil L=0.373n
XLS1_3 x3 bf VSS coil L=0.2383n
XLD2_3 lbf vccs VSS coil L=0.357n

Xef bf lbf OUT VCC VSS out_ef

* VCC decoupling, 49 pF of MIM
XCD1 VCC VSS cap_cmim w=90u l=90u
XCD2 VCC VSS cap_cmim w=90u l=90u
XCD3 VCC VSS cap_cmim w=90u l=90u
XCD4 VCC VSS cap_cmim w=90u l=90u
.ends chapip
