Version 3 operating point did not converge
==========================================

This is a record of the version 3 attempt, which did not reach a working cell and is
not in ``cells/bias.sp``; the cell there is still version 2 (``doc/bias.rst``).

Seen in scratch operating points of the ac bench's deck (schematic, ``op`` after the
harness, one corner a run): with the first complete version 3 cell the operating point
converged at tt and failed at ss_cold and ff_hot ("gmin stepping failed", "source stepping
failed", "Transient op failed, timestep too small"). The benches that start from an
operating point (ac, noise, wake, op, eye, power) cannot run like that. The log also showed
"The temperature limiting function received NaN", which comes from the HBT self-heating.

Causes found, each by taking parts out of a scratch copy until it converged:

* The AL latch and the preset of C_T on AL made a loop from SENSE through the logic back into
  the trim. Removed: the preset acts in power-down only, AL is combinational.
* The fast trim's pair sources (FS) floated when its tail switch was open. FS is no longer
  switched.
* A PMOS precharge switch from VCCR to VCCS with its well on VCCR was forward biased once the
  header lifted VCCS above VCCR. With the well on VCC the power-down point converged again.
* Windows made from RC-delayed logic let the iterations pass through states where the fast
  trim and the precharge were half on. The precharge and WK are now capacitor-coupled pulses,
  which sit at VSS in any operating point.

Not fixed. With the last version 3 cell the operating point converges at tt and ff_hot and
fails at ss_cold and ss_hot, and the outcome moves with changes that should not matter (a delay
resistor's length, a switch's width). Variants with the fast trim's WK forced low, or with
the alive logic forced high, converged at ss_cold but not at ff_hot. The next step is to find
which HBT's self-heating goes to NaN during the iterations (the shunt and the VB1 replica
carry the largest currents) and to give the iterations a bounded path there.
