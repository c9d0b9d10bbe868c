* Chapip top level: core, gain stage B, follower, bias and every coil
* gain_stage comes in through core.sp; a second .include of it confuses ngspice's instance parameters.
.include coil.sp
.include core.sp
.include out_ef.sp
.include bias.sp

.subckt chapip IN OUT PWDN VCC VSS

Xbias PWDN sense x2 vb1 vccr vccs vccf VCC VSS bias

* input pi network: PD and IN, L_in, Q1 base
* Each coil is given as a fraction of its start value, 1.50, 0.86 or 0.80 times R^2 Cd for
* Ld2, Ls1 and Ld1. Cd is the collector capacitance of the npn13g2_ss_hot table at the
* stage's current, plus the wire estimate and the ends of the coils on that node, taken
* with eight Q1 instances so that the fractions compare with the first fit. The coils, the
* X3 loads and the follower's pull-down were fitted together at ss_hot, at its mismatch
* sample 9 (Q1 high, 110 uA) and at the crossings ff_cold_low and ss_bcs_cold_low of
* sweeps/crossed.toml. The cold fast crossing holds the peaking, the slow crossing with
* fast passives holds Zt, and sample 9 keeps the input network from leaning on X1.
* L_T 0.28 x of the Ld1 value, L_in 0.31 x (R 50 Ohm, Cd 81 fF)
XLT lt vb1 VSS coil L=0.0456n
XLIN IN b1 VSS coil L=0.0537n

Xcore IN b1 lt x1 lc1 ba lba x2 lca VSS core

* X1: Ld1 0.22 x, Ls1 0.60 x, Ld2 1.33 x (R 100 Ohm, Cd 41 fF)
XLD1_1 lc1 vccr VSS coil L=0.0738n
XLS1_1 x1 ba VSS coil L=0.2126n
XLD2_1 lba vccr VSS coil L=0.8232n

* X2: Ld1 0.14 x, Ls1 1.85 x, Ld2 0.10 x (R 146 Ohm, Cd 38 fF)
XLD1_2 lca vccr VSS coil L=0.0936n
XLS1_2 x2 bb VSS coil L=1.295n
XLD2_2 lbb vccr VSS coil L=0.1269n

* stage B: Rd2 146 Ohm on X2, Rd1 130 Ohm on X3, Re 20 Ohm, load on VCCS
* Rd1 of X3 carries about 80% of QB's current, because Rd2 of X3 in out_ef is 505 Ohm, so
* it is 3.2 um wide for the kit's 1.2 mA/um at ff_hot.
* Its wire load estimates stay here, because gain_stage also serves stage A in the core.
Xgb bb lbb x3 lcb sense VSS gain_stage lrd2=1.42u wrd2=3u lrd1=1.327u wrd1=3.2u wre=16.5u
Cw_bb bb VSS 3f
Cw_x3 x3 VSS 4f

* X3: Ld1 0.63 x, Ls1 2.00 x, Ld2 0.33 x of the start values for 166 Ohm loads (Cd 33 fF)
* The loads are now 130 and 505 Ohm, so Ls1 and the follower's base form a series-peaked
* branch behind Rd1 and Ld1.
XLD1_3 lcb vccs VSS coil L=0.4593n
XLS1_3 x3 bf VSS coil L=1.643n
XLD2_3 lbf vccs VSS coil L=0.4574n

* QF's collector on its own switched rail, low in power-down
Xef bf lbf OUT vccf VSS out_ef

* VCC decoupling, 49 pF of MIM
XCD1 VCC VSS cap_cmim w=90u l=90u
XCD2 VCC VSS cap_cmim w=90u l=90u
XCD3 VCC VSS cap_cmim w=90u l=90u
XCD4 VCC VSS cap_cmim w=90u l=90u
.ends chapip
