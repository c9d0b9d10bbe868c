* Chapip input stage
.subckt tia_in IN B1 C1 LT LC1 VSS

* termination, 50 Ohm to VB1 through L_T
XRT IN LT VSS rppd w=6u l=0.88u b=0

* Q1, Nx 8 in four instances at 1.25 mA each: gm 100 mS, Cpi 45 fF, Cmu 15 fF,
* rb 9 Ohm, fT 260 GHz (npn13g2_tt table, Nx 2 between 1 and 1.5 mA)
XQ1a C1 B1 e1 VSS npn13G2 Nx=2
XQ1b C1 B1 e1 VSS npn13G2 Nx=2
XQ1c C1 B1 e1 VSS npn13G2 Nx=2
XQ1d C1 B1 e1 VSS npn13G2 Nx=2

* Re1 4.4 Ohm, 22 mV: with Q1's own 3.6 Ohm about 40 mV of emitter drop
* rppd like the loads, so the stage gain is a ratio of like resistors over temperature
XRE1 e1 VSS VSS rppd w=75u l=1u b=0

* Rd1 of X1, 100 Ohm; with Rd2 in stage A the load is 50 Ohm, 250 mV at 5 mA
XRD1 C1 LC1 VSS rppd w=4u l=1.27u b=0

* wire load estimates
Cw_c1 C1 VSS 4f
Cw_b1 B1 VSS 3f
.ends tia_in
