Signal chain
============

The chain is four npn13G2 stages in a row, DC coupled: the input stage (``tia_in``), gain
stages A and B (both ``gain_stage``) and the follower (``out_ef``). Every interstage node is
a pi-type inductor peaking network as in "A 40-Gb/s Transimpedance Amplifier in 0.18-um
CMOS Technology", Section III, and so is the input, where the photodiode and Q1 are the two
capacitors of the pi. The coils are lumped models (``cells/coil.sp``) placed by the top
level only, so the drawn core holds no coil.

Stages
------

Every HBT of the chain is four separate Nx 2 instances, so that the kit's area error per
instance averages over four draws and no device uses ``m``. The sizes come from the
``make tables`` run (``tables/npn13g2_tt.csv``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Current
     - Emitter
     - Load at its collector node
     - Gain
   * - input, Q1
     - 5 mA
     - Re1 4.4 Ohm rsil, about 40 mV of whole drop
     - Rd1 100 Ohm and Rd2 of stage A 100 Ohm, 250 mV
     - 3.59
   * - stage A, QA
     - 3 mA
     - Re 18 Ohm rsil, about 65 mV of whole drop
     - Rd1 162 Ohm and Rd2 of stage B 162 Ohm, 243 mV
     - 2.59
   * - stage B, QB
     - 3 mA
     - Re 18 Ohm rsil; its top is SENSE for the VCCR trim
     - Rd1 144 Ohm and Rd2 of the follower 144 Ohm on VCCS, 216 mV
     - 2.44
   * - follower, QF
     - 5.5 mA
     - 210 Ohm pull-down and the 50 Ohm back-termination
     - VCC
     - 0.88 with the termination divider's 0.5 (0.44 in all)

The gains are ratios of node voltages at 1 GHz in an AC run of the ac bench's deck at tt
(schematic), with 10 nF added on VB1, VCCR and VCCS to take the rails' own response out.
With 51 Ohm at IN they give 508 Ohm, 54.1 dBOhm.

DC levels
---------

Stage 1 and stage A drop about 250 mV each across their loads and stages A and B have
about equal base levels, so X2 is right whenever X1 is. VB1 sets Q1's current through a
replica, and the VCCR regulator trims VCCR until QB's emitter drop equals its PTAT
reference. At tt the operating point of the ac bench (``signoff run``, schematic) has VB1 at
0.876 V, X1 and X2 at 0.889 and 0.887 V, VCCR at 1.149 V, VCCS at 1.476 V, X3 at 1.223 V
and OUT at 0.185 V, with Q1 at 4.98 mA, QA at 3.11 mA, QB at 3.35 mA and QF at 5.43 mA. The
follower's emitter sits at 0.368 V, and the back-termination and the 50 Ohm load halve it.

Coils
-----

The coils were first set to 1.50, 0.86 and 0.80 times R^2 Cd for Ld2, Ls1 and Ld1, which
peaked by 2.9 dB (``doc/failures/coil-start-values.rst``). They were then fitted together
to a third-order Butterworth response with a 30 GHz corner, with the series resistance and
end capacitance of every coil in the chain and ideal rails. ``cells/chapip.sp`` gives each
coil as a fraction of its start value.
