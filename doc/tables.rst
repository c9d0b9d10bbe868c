Device tables
=============

The hand-written SPICE in ``cells/`` is sized from small tables of the npn13G2
HBT and the sg13_hv MOS devices. ``make tables`` runs ``tables/sweep.py``, which
simulates single devices in ngspice 45 on the kit's models (ihp-sg13g2, one
thread a run, two runs at a time) and writes one CSV file per device and corner.
A whole run takes about 5 s. The figures below come from single devices on the
kit's compact models, with no schematic or layout parasitics, and were read from
the tables written by that run.

=============================== =========================================
File                            Holds
=============================== =========================================
``npn13g2_CORNER.csv``          npn13G2 against Nx and collector current
``sg13_hv_nmos_CORNER.csv``     sg13_hv_nmos against L and Vgs
``sg13_hv_pmos_CORNER.csv``     sg13_hv_pmos against L and Vsg
=============================== =========================================

======== ====== ============ ============
Corner   Temp   npn13G2      sg13_hv
======== ====== ============ ============
tt       27 C   hbt_typ      mos_tt
ss_cold  0 C    hbt_wcs      mos_ss
ss_hot   85 C   hbt_wcs      mos_ss
ff_hot   85 C   hbt_bcs      mos_ff
======== ====== ============ ============

Each file starts with a comment line naming its generator, then a header row,
then numbers only. ``tables/read.py`` loads them and raises ``TableError`` on a
missing file, a missing comment or header, a short row, a repeated column or
anything that is not a finite number. For example::

    python3 tables/read.py npn13g2_tt nx=8 ic_ma=3

or from Python, ``load("npn13g2_tt").select(nx=8).interpolate("ic_ma",
"ft_ghz", 4.5, log_x=True)``. Interpolation never extrapolates.

npn13G2
-------

Each point forces the collector current exactly. The emitter is fed by a current
sink of Ic plus a copy of the sensed base current, the collector source rides on
the emitter to hold Vce at 0.8 V, and the substrate pin is tied to the emitter.
Self-heating stays on (``selft=1``), as in the circuit. Every point is checked
after the operating point: Ic within 0.1% of its target, a positive base
current, a sane Vbe and a temperature rise equal to the model's own Rth times
the dissipated power. A thermal node that stalls at zero therefore fails the
run, and so does any fallback to a transient operating point.

The sweep covers Nx of 1, 2, 4, 8 and 10 and Ic from 0.1 to 10 mA on a rounded
log grid, but only up to 3 mA per Nx, which is the valid range given in the
kit's model card. Beyond it Nx=1 loses its fT quickly (a one-off check at tt
read 147 GHz at 5 mA and 6 GHz at 8 mA) and fails to converge at 10 mA.

========= =====================================================================
Column    Meaning
========= =====================================================================
nx        emitter count of one instance (Nx)
ic_ma     collector current (mA)
vbe_v     Vbe at the pins (V)
beta      DC Ic/Ib
gm_ms     Re(Y21) at 2 GHz (mS), so above the thermal pole and seen at the pins
gm_ic     gm_ms over Ic (1/V)
ft_ghz    gm / (2 pi (Cpi + Cmu)) from the same Y parameters (GHz)
cpi_ff    Im(Y11 + Y12) / omega at 2 GHz, diffusion charge included (fF)
cmu_ff    -Im(Y12) / omega at 2 GHz, all base-collector capacitance (fF)
ccs_ff    Im(Y22 + Y12) / omega at 2 GHz, collector to substrate (fF)
rb_ohm    Re(1/Y11) at 100 GHz with the collector shorted (Ohm)
dt_k      self-heating rise read from the model's thermal node (K)
========= =====================================================================

Note that gm here is the external transconductance. The emitter resistance of
the model (7.13 Ohm times 4/Nx) takes a large share of it, so gm/Ic at 3 mA on
Nx=8 is 24.5 /V and not the 38 /V of an ideal junction. Stage gains must be set
from this column.

We take fT from gm and the input capacitance instead of the crossing of h21
through unity. In a one-off check at Nx=8 and 3 mA (tt), the magnitude of h21
times f between 10 and 25 GHz read 216 to 217 GHz, against 216.4 GHz in the
table, while the direct crossing read about 264 GHz because the Cmu feed-forward
flattens h21 near fT.

The rb column is the input resistance that a driving network sees at high
frequency. It contains the emitter resistance and is lowered by the split of
Cmu across the base resistance, so it is not the noise resistance. For the noise
budget we use the model card's zero-bias rbx + rbi, which is
28.93 Ohm times (4/Nx)^0.95 times vbic_rbx (1.0 at hbt_typ, 1.12 at hbt_wcs and
0.88 at hbt_bcs). That is 15.0 Ohm for Nx=8 and 12.1 Ohm for Nx=10 at 27 C,
before the model's temperature exponent (xrb = 0.9) raises it when hot. This
figure is read from the parameters, not simulated.

The thermal resistance of the model has no temperature coefficient, so dt_k is
the same at every corner (4.2 K for Nx=8 at 3 mA, 27 K for Nx=1 at 3 mA).

Key figures for Nx=8, one instance:

======== ===== ====== ====== ===== ====== ====== ====== ====== =====
Corner   Ic    gm     gm/Ic  fT    Cpi    Cmu    Ccs    rb     beta
         (mA)  (mS)   (1/V)  (GHz) (fF)   (fF)   (fF)   (Ohm)
======== ===== ====== ====== ===== ====== ====== ====== ====== =====
tt       3     73.4   24.5   216   38.9   15.1   11.3   9.2    752
tt       5     99.9   20.0   264   45.0   15.2   13.4   9.3    697
ss_cold  3     72.2   24.1   198   41.7   16.3   12.7   10.4   528
ss_cold  5     94.7   18.9   239   46.7   16.5   14.8   10.3   489
ss_hot   3     61.1   20.4   162   43.3   16.7   13.0   11.3   296
ss_hot   5     83.3   16.7   199   49.8   16.9   15.4   11.3   274
ff_hot   3     68.8   22.9   223   35.2   13.9   9.9    8.2    983
ff_hot   5     98.3   19.7   278   42.4   14.0   11.9   8.3    909
======== ===== ====== ====== ===== ====== ====== ====== ====== =====

Equal current per Nx gives equal fT (Nx=1 at 1 mA and Nx=8 at 8 mA differ by
1%). The peak fT lies at 2 to 2.5 mA per Nx, which is 32 to 40 mA/um2 on the
drawn emitter of 0.07 um by 0.90 um per Nx. The peak is 338 GHz at tt, 295 GHz
at ss_cold, 250 GHz at ss_hot and 370 GHz at ff_hot. Nx=8 at 5 mA therefore runs
at a quarter to a third of the peak current density, where Cmu is still a
third of Cpi.

sg13_hv
-------

Each point is a W = 10 um, ng = 1 device at Vds = 0.6 V with source and bulk
grounded, so there is no body effect. Vgs runs from 0.2 to 1.5 V in 50 mV steps
at L of 0.45, 1 and 2 um. For the PMOS every voltage and current is a magnitude.
The Y parameters are taken at 10 MHz.

========== ==================================================================
Column     Meaning
========== ==================================================================
l_um       gate length (um)
vgs_v      gate-source voltage (V)
id_ua_um   drain current per width (uA/um)
gm_id      Re(Y21) over Id (1/V)
ft_ghz     gm / (2 pi Cgg), with Cgg = Im(Y11) / omega (GHz)
gm_gds     Re(Y21) / Re(Y22) with the gate held
cgg_ff_um  Cgg per width (fF/um)
========== ==================================================================

The kit's subcircuit computes the junction areas and perimeters when ``as`` is
left at zero. Every run checks this on both device types. The drain capacitance
with the computed areas must match that with the same areas given by hand within
0.5%, and must differ from a device with almost no junction. A one-off check
also found the even-finger branch (ng = 2) correct, so the cells can leave the
areas to the subcircuit.

At gm/Id = 10 /V (interpolated from the tables):

===== ======== ======= ========= ========= =======
Type  Corner   L (um)  Vgs (V)   Id/W      gm/gds
                                 (uA/um)
===== ======== ======= ========= ========= =======
nmos  tt       1       0.78      1.56      82
nmos  ss_cold  1       0.85      1.62      81
nmos  ff_hot   1       0.67      1.22      86
nmos  tt       2       0.75      0.67      145
pmos  tt       1       0.79      0.45      539
pmos  ss_cold  1       0.88      0.50      537
pmos  ff_hot   1       0.65      0.33      543
pmos  tt       2       0.80      0.21      1050
===== ======== ======= ========= ========= =======

At L = 0.45 um the NMOS keeps a gm/gds of only about 38 at Vds = 0.6 V, against
136 for the PMOS, so short NMOS devices make poor mirrors and current sources.
