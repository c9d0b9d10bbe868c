* Chapip lumped coil
* Series R gives a Q of 12 at 20 GHz. The 15 fF/nH of substrate capacitance is split between
* the two ends. Coils sit outside the drawn core and are placed by the top level only.
.subckt coil P N SUB L=1n
R1 P mid 'L*2*3.14159265*20e9/12'
L1 mid N 'L'
C1 P SUB 'L*7.5e-6'
C2 N SUB 'L*7.5e-6'
.ends coil
