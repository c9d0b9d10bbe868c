* Chapip input stage
.subckt tia_in IN B1 C1 LT LC1 E VSS

* termination, 50 Ohm to VB1 through L_T
XRT IN LT VSS rppd w=6u l=0.88u b=0

* Q1, six Nx 1 instances at 0.83 mA each (npn13g2_tt table): 13 fF of Cmu and 14 fF of
* Ccs in all, rb 13 Ohm. Eight instances held the input node to 18.4 GHz at ss_hot, and six
* gave 3 GHz more for 0.8 dB of Zt. Its emitter area is half that of the VB1 replica's six
* Nx 2 instances, so the replica's 10 mA sets 5 mA.
XQ1a C1 B1 E VSS npn13G2 Nx=1
XQ1b C1 B1 E VSS npn13G2 Nx=1
XQ1c C1 B1 E VSS npn13G2 Nx=1
XQ1d C1 B1 E VSS npn13G2 Nx=1
XQ1e C1 B1 E VSS npn13G2 Nx=1
XQ1f C1 B1 E VSS npn13G2 Nx=1

* Re1 5 Ohm, 25 mV, with Q1's own 4.75 Ohm about 49 mV of emitter drop
* It is rppd like the loads, so the gain is a ratio of like resistors over temperature.
* The bias copies it as XRER, which must follow any change here.
XRE1 E VSS VSS rppd w=66u l=1u b=0

* Rd1 of X1, 100 Ohm; with Rd2 in stage A the load is 50 Ohm, 250 mV at 5 mA
XRD1 C1 LC1 VSS rppd w=4u l=1.27u b=0

* thermal nodes start at ambient, see doc/failures/core-ff-hot-op.rst
.nodeset v(xq1a.t)=0 v(xq1b.t)=0 v(xq1c.t)=0 v(xq1d.t)=0 v(xq1e.t)=0 v(xq1f.t)=0
.ends tia_in
