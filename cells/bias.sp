* Chapip bias: PTAT core, VB1 replica, VCCR regulator and the VCCS and VCCF headers
* The regulator's loop inputs are ports of its subcircuit, so that benches/stab.sp can open them.

* power-down drive
* PWDN only sees small gates. ENS and PDS are its buffered copies for the core, the feed
* switches and the rail pull-downs, ENF and P1 those for the headers. ENS is slow to fall on
* purpose, so that ENL (reset at once by PWDN) has opened every hold switch before the core
* lines collapse.
.subckt bias_ctrl PWDN EN ENS ENF P1 PDS ENL ENLB VCC VSS
XMP EN PWDN VCC VCC sg13_hv_pmos w=2u l=0.45u
XMN EN PWDN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP1 P1 EN VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2
XMN1 P1 EN VSS VSS sg13_hv_nmos w=10u l=0.45u
XMP2 ENS P1 VCC VCC sg13_hv_pmos w=100u l=0.45u ng=10
XMN2 ENS P1 VSS VSS sg13_hv_nmos w=1u l=1u
XMP3 PDS ENS VCC VCC sg13_hv_pmos w=500u l=0.45u ng=50
XMN3 PDS ENS VSS VSS sg13_hv_nmos w=250u l=0.45u ng=25

* fast enable for the headers, without ENS's slow fall
XMP4 ENF P1 VCC VCC sg13_hv_pmos w=10u l=0.45u
XMN4 ENF P1 VSS VSS sg13_hv_nmos w=5u l=0.45u

* late enable, 80 to 95 ns after EN, once PG2 and REF have settled
XRDL EN DL VSS rppd w=0.5u l=440u
XCDL DL VSS cap_cmim w=14u l=14u
XMDL DL PWDN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMLP ENLB DL VCC VCC sg13_hv_pmos w=10u l=0.45u
XMLN ENLB DL VSS VSS sg13_hv_nmos w=5u l=0.45u
XMLP2 ENL ENLB VCC VCC sg13_hv_pmos w=40u l=0.45u ng=4
XMLN2 ENL ENLB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
.ends bias_ctrl

* delta-Vbe core and start-up
* PG carries the core current (20 uA a 50u/0.5u unit), PG2 a 300 uA copy for the large mirrors,
* NB the NMOS line (2 uA a um at l=0.5u).
.subckt bias_core PDS ENS PG PG2 NB VCC VSS

* PMOS mirror, deep in weak inversion so the QN collectors sit high enough at 1.425 V
XM3 PG PG VCC VCC sg13_hv_pmos w=50u l=0.5u ng=5
XM4 VBE PG VCC VCC sg13_hv_pmos w=50u l=0.5u ng=5

* QN cascode
* The cascode keeps the QN collectors (CN) a threshold below its gate CG. CG sits 0.1 to 0.14 V
* below ENS (a 2u copy of the NB line in 32u of rppd), because with the gate on VCC the cascode
* and QN could not both keep out of saturation at ss_cold and 1.425 V. With CG there, each has
* about 30 mV. In power-down CG and CN are at VSS, because with CG on VCC power-down left CN a
* threshold below VCC and the wake-up kicked it to 1.35 V at ff_hot.
XMC PG CG CN VSS sg13_hv_nmos w=200u l=0.5u ng=20
XRCG ENS CG VSS rppd w=0.5u l=32u
XMCG CG NB VSS VSS sg13_hv_nmos w=2u l=0.5u

* 1:8 from separate instances
XQ1 VBE VBE VSS VSS npn13G2 Nx=1
XQN1 CN VBE EN8 VSS npn13G2 Nx=1
XQN2 CN VBE EN8 VSS npn13G2 Nx=1
XQN3 CN VBE EN8 VSS npn13G2 Nx=1
XQN4 CN VBE EN8 VSS npn13G2 Nx=1
XQN5 CN VBE EN8 VSS npn13G2 Nx=1
XQN6 CN VBE EN8 VSS npn13G2 Nx=1
XQN7 CN VBE EN8 VSS npn13G2 Nx=1
XQN8 CN VBE EN8 VSS npn13G2 Nx=1

* Vt ln 8 over 2.7 kOhm, 20 uA at 27 C
XR1 EN8 VSS VSS rppd w=1u l=9.5u

* start-up: injects into VBE while the core current is missing
XM5 SU PG VCC VCC sg13_hv_pmos w=50u l=0.5u ng=5
XRSU SU VSS VSS rppd w=0.5u l=200u
XMS1 SI SU VCC VCC sg13_hv_pmos w=4u l=0.45u
XMS2 VBE PDS SI VCC sg13_hv_pmos w=4u l=0.45u

* NMOS line at 60 uA, PG2 at 300 uA
* The large mirrors hang on PG2 because on PG their gate charge delayed the core by 400 ns.
* NB uses l=0.5u for the same reason, and every mirror on it does too.
XM6 NB PG VCC VCC sg13_hv_pmos w=150u l=0.5u ng=15
XMNB NB NB VSS VSS sg13_hv_nmos w=30u l=0.5u ng=6
XMN2 PG2 NB VSS VSS sg13_hv_nmos w=150u l=0.5u ng=30
XMP2 PG2 PG2 VCC VCC sg13_hv_pmos w=375u l=0.5u ng=36

* power-down
XMD1 PG ENS VCC VCC sg13_hv_pmos w=10u l=0.45u
XMD2 VBE PDS VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD3 NB PDS VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD4 PG2 ENS VCC VCC sg13_hv_pmos w=10u l=0.45u
XMD5 CN PDS VSS VSS sg13_hv_nmos w=1u l=0.45u

* thermal nodes start at ambient, see doc/failures/core-ff-hot-op.rst
* Without them the enabled operating point at ss_hot failed in the pwdn and stab benches.
.nodeset v(xq1.t)=0 v(xqn1.t)=0 v(xqn2.t)=0 v(xqn3.t)=0 v(xqn4.t)=0 v(xqn5.t)=0 v(xqn6.t)=0 v(xqn7.t)=0 v(xqn8.t)=0
.ends bias_core

* VB1 driver
* A diode replica of the input stage at twice its size (twice Q1's emitter area, half of Re1)
* carries 10 mA from a held copy of PG2. Q1 mirrors half of it through R_T, and VB1 stays
* resistive (about 9 Ohm) up to where the 150 pF takes over, so there is no loop here.
.subckt bias_vb1 PDS ENL ENLB PG2 OUT VCC VSS

* feed gate: PG2 through 2 kOhm, held on the gate and 40 pF through power-down
* The PMOS half of the hold switch has its well on the PG2 side. With the well on VCC neither
* half conducts at 0.6 to 0.73 V, and the gate took microseconds to return after a wake-up.
XRF PG2 FF VSS rppd w=1u l=7.5u
XMGN FF ENL FG VSS sg13_hv_nmos w=100u l=0.45u ng=10
XMGP FF ENLB FG FF sg13_hv_pmos w=100u l=0.45u ng=10
XCF FG VCC cap_cmim w=164u l=164u

* feed, 10 mA at tt, switched on the drain side so the gate keeps its value
* The feed is two 5850u devices. With a single 11700u one, the same circuit, ngspice found no
* operating point in the stab bench at tt.
XMF FD FG VCC VCC sg13_hv_pmos w=5850u l=0.5u ng=585
XMF2 FD FG VCC VCC sg13_hv_pmos w=5850u l=0.5u ng=585
XMFS OUT PDS FD VCC sg13_hv_pmos w=2000u l=0.45u ng=200

* Q1 replica from separate instances, twice the emitter area of Q1's six Nx 1
* The photocurrent flows through VB1, so its resistance adds to R_T below 50 MHz. At Q1's
* own size (18 Ohm) it lifted the response 1.6 dB over 1 to 3 MHz at tt, and at half that
* it roughly cancels the chain's self-heating loss there (doc/failures/flatness-rails.rst).
XQR1 OUT OUT ER VSS npn13G2 Nx=2
XQR2 OUT OUT ER VSS npn13G2 Nx=2
XQR3 OUT OUT ER VSS npn13G2 Nx=2
XQR4 OUT OUT ER VSS npn13G2 Nx=2
XQR5 OUT OUT ER VSS npn13G2 Nx=2
XQR6 OUT OUT ER VSS npn13G2 Nx=2
XRER ER VSS VSS rppd w=132u l=1u

* thermal nodes start at ambient, see doc/failures/core-ff-hot-op.rst
* Without them the stab bench found no operating point at tt.
.nodeset v(xqr1.t)=0 v(xqr2.t)=0 v(xqr3.t)=0 v(xqr4.t)=0 v(xqr5.t)=0 v(xqr6.t)=0

* VB1 decoupling, 150 pF
XCO OUT VSS cap_cmim w=316u l=316u

* power-down
XMD1 OUT PDS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
.ends bias_vb1

* VCCR regulator
* FB is the input of the fast voltage loop (VCCR in use). SENSE trims its reference slowly.
.subckt bias_reg PDS ENL ENLB PG2 NB SENSE OUT FB VCC VSS

* reference: diode plus 80 uA in 3 kOhm plus the trim current
* With no trim current REF sits at 1.06 to 1.1 V, above the dead state of the chain.
XMRA REF PG2 VCC VCC sg13_hv_pmos w=100u l=0.5u ng=10
XRX REF RD VSS rppd w=1u l=11.5u
XQD RD RD VSS VSS npn13G2 Nx=1
XCR REF VSS cap_cmim w=15u l=15u

* error pair, 240 uA tail
* The tail sets how fast the loop is, and so the inductive rise of VCCR. At 60 uA VCCR peaked
* at 27 Ohm near 14 MHz, a 2 dB notch in the response.
XMT TS NB VSS VSS sg13_hv_nmos w=120u l=0.5u ng=24
XMA GA REF TS VSS sg13_hv_nmos w=125u l=1u ng=12
XMB DR FB TS VSS sg13_hv_nmos w=125u l=1u ng=12
XML1 DR DR VCC VCC sg13_hv_pmos w=250u l=1u ng=25
XML2 GA DR VCC VCC sg13_hv_pmos w=250u l=1u ng=25

* pass device, 8 mA within 0.2 V at ss_cold
* The switch sits on the drain side and the amplifier is cut off from GP until ENL, so the
* pass gate keeps its value through power-down and delivers its current the moment PDS
* falls. The cut-off switch is 60u because a smaller one cost 5 degrees of phase margin.
* The 10 pF on GP shrinks the step that the railed amplifier output brings at ENL.
XMCN GA ENL GP VSS sg13_hv_nmos w=60u l=0.45u ng=6
XMCP GA ENLB GP GA sg13_hv_pmos w=60u l=0.45u ng=6
XMP PS GP VCC VCC sg13_hv_pmos w=4000u l=0.45u ng=400
XCGP GZ VCC cap_cmim w=82u l=82u
* 1 kOhm in series with the 10 pF puts a zero near 16 MHz into the loop and lowers the peak
* of VCCR from 29 to 20 Ohm.
XRGZ GP GZ VSS rppd w=1u l=3.7u
XMPS OUT PDS PS VCC sg13_hv_pmos w=6000u l=0.45u ng=600

* VCCR decoupling, 200 pF
XCO OUT VSS cap_cmim w=365u l=365u

* reference drop for stage B: 50 uA in 60 times its Re
* The diode in series leaves XMDR less headroom, so DREF rises later in a supply ramp and the
* trim winds up less while the chain is still coming up. 65u makes up for the lower drain voltage.
XMDR DH PG2 VCC VCC sg13_hv_pmos w=65u l=0.5u ng=6
XQDH DH DH DREF VSS npn13G2 Nx=1
XRDR DREF VSS VSS rppd w=0.5u l=2.066u

* trim amplifier, degenerated to keep the loop below 100 kHz
XRTT OUT TTR VSS rppd w=0.5u l=240u
XMTE TT PDS TTR VCC sg13_hv_pmos w=2u l=0.45u
XRGS TT TS1 VSS rppd w=0.5u l=80u
XRGR TT TR1 VSS rppd w=0.5u l=80u
XMS TO SENSE TS1 VCC sg13_hv_pmos w=10u l=2u
XMR DN DREF TR1 VCC sg13_hv_pmos w=10u l=2u
XMN1 DN DN VSS VSS sg13_hv_nmos w=5u l=2u
XMN2 TO DN VSS VSS sg13_hv_nmos w=5u l=2u

* held trim
* C_T (8 pF) sits between TRIM and VTH, the gate of a diode that matches XMTR, so a cold start
* begins at mid-range. The transmission gate cuts the amplifier off from power-down until ENL,
* because in power-down its input devices would drain C_T and during a wake-up it would
* integrate the settling of the chain.
XMGN TRIM ENL TO VSS sg13_hv_nmos w=2u l=0.45u
XMGP TRIM ENLB TO VCC sg13_hv_pmos w=4u l=0.45u
XMV VTH VTH SV VCC sg13_hv_pmos w=200u l=1u ng=20
XRSV VCC SV VSS rppd w=10u l=65u
XMVS VTH NB VSS VSS sg13_hv_nmos w=18u l=0.5u ng=4
* The 1.7 kOhm source resistors of XMTR and XMV keep TRIM below the amplifier's 0.85 V limit
* at 1.575 V. With 1.3 kOhm the trim ran out of range at ff_hot.
XMTR TD TRIM ST VCC sg13_hv_pmos w=200u l=1u ng=20
XRST VCC ST VSS rppd w=10u l=65u
XMTS REF PDS TD VCC sg13_hv_pmos w=20u l=0.45u
XCT TRIM VTH cap_cmim w=73u l=73u

* power-down
XMD2 OUT PDS VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMD3 REF PDS VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD4 RD PDS VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD5 DN PDS VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD6 DH PDS VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bias_reg

* headers of stage B (VCCS, about 6 Ohm on at 1.425 V) and of the follower's collector (VCCF)
.subckt bias_header ENF P1 PDS BASEB OUT OUTF VCC VSS

* release
* The headers stay off after enable until QB's base (BASEB) is a Vbe up, as seen by XQG, and
* XMGL then holds them on from VCCS. With a rail up ahead of that base, QB and QF carried VCC as
* Vce for as long as the chain took to wake. XMGE keeps XQG's collector a threshold below VCC.
* The latch is reset from ENF and the rails are pulled down from P1, both fast copies of PWDN.
* On ENS and PDS, which fall slowly on purpose, the headers stayed on for about 30 ns of every
* power-down entry while VCCR and X2 collapsed, and QB then QF carried VCC as Vce (DR-42, DR-43).
* The tap is 20 kOhm of rhigh, the smallest body, because its capacitance on X2 costs
* bandwidth (rppd of the same value cost about 0.05 GHz more at ss_hot).
XRG BASEB TAP VSS rhigh w=0.5u l=7.4u
XQG GS TAP VSS VSS npn13G2 Nx=1
* Once VCCS is up XMGT takes XQG's base to VSS, so XQG is cut off and not left saturated under
* the latch. It costs X2 about 45 uA through the tap, which the trim takes up.
XMGT TAP OUT VSS VSS sg13_hv_nmos w=2u l=0.45u
XMGP HG ENF VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2
XMGE HG ENF GS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XMGL GS OUT VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* GS floats in power-down without XMDG, and the op run at ss_hot and 1.575 V then found no
* power-down operating point.
XMDG GS PDS VSS VSS sg13_hv_nmos w=1u l=0.45u

* VCCS
XMH OUT HG VCC VCC sg13_hv_pmos w=3000u l=0.45u ng=300
XMD OUT P1 VSS VSS sg13_hv_nmos w=10u l=0.45u
XCO OUT VSS cap_cmim w=82u l=82u

* VCCF
* QF's Vce is VCCF less X3 plus a Vbe, and X3 sits below VCCS by QB's drop on Rd1, so VCCF must
* not rise ahead of VCCS. Its gate follows HG through XRHF (about 6 kOhm), which puts VCCF
* about 15 ns behind VCCS at tt. With 1.6 kOhm QF reached 1.39 V in the dark-to-lit wake-up,
* where QB's current overshoot pulls X3 down. The header is as large as that of VCCS because
* the impedance in QF's collector costs bandwidth: at ss_hot a 1000u header lost 0.3 GHz
* against QF on VCC, 3000u loses 0.2 GHz. The 7 pF was the best of the values tried, since
* twice as much or none lost more.
XRHF HG HGF VSS rppd w=0.5u l=12u
XMHF OUTF HGF VCC VCC sg13_hv_pmos w=3000u l=0.45u ng=300

* On entry VCCF must fall ahead of VCCS, because QF's base and emitter follow X3 down while
* its collector holds whatever charge is left on VCCF. XMFP turns its header off without the
* lag of XRHF, and XMDF is sized to empty VCCF within about a nanosecond.
XMFP HGF ENF VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2
XMDF OUTF P1 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
XCOF OUTF VSS cap_cmim w=58u l=58u
.ends bias_header

.subckt bias PWDN SENSE BASEB VB1 VCCR VCCS VCCF VCC VSS
XCTRL PWDN EN ENS ENF P1 PDS ENL ENLB VCC VSS bias_ctrl
XCORE PDS ENS PG PG2 NB VCC VSS bias_core
XVB1 PDS ENL ENLB PG2 VB1 VCC VSS bias_vb1
XREG PDS ENL ENLB PG2 NB SENSE VCCR VCCR VCC VSS bias_reg
XHDR ENF P1 PDS BASEB VCCS VCCF VCC VSS bias_header
.ends bias
