* Chapip bias: PTAT core, VB1 buffer, VCCR regulator and VCCS header
* The blocks are separate subcircuits with their feedback inputs as ports, so that
* benches/stab.sp can open each loop. The bias subcircuit at the end ties them together.

* power-down inverter
.subckt bias_ctrl PWDN EN VCC VSS
XMP EN PWDN VCC VCC sg13_hv_pmos w=2u l=0.45u
XMN EN PWDN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends bias_ctrl

* delta-Vbe core and start-up
* PG carries the core current (20 uA a 50u/0.5u unit), PG2 a 300 uA copy for the large mirrors,
* NB the NMOS line (1 uA a um at l=1u).
.subckt bias_core PWDN EN PG PG2 NB VCC VSS

* PMOS mirror, deep in weak inversion so the QN collectors sit high enough at 1.425 V
XM3 PG PG VCC VCC sg13_hv_pmos w=50u l=0.5u ng=5
XM4 VBE PG VCC VCC sg13_hv_pmos w=50u l=0.5u ng=5

* 1:8 from separate instances
XQ1 VBE VBE VSS VSS npn13G2 Nx=1
XQN1 PG VBE EN8 VSS npn13G2 Nx=1
XQN2 PG VBE EN8 VSS npn13G2 Nx=1
XQN3 PG VBE EN8 VSS npn13G2 Nx=1
XQN4 PG VBE EN8 VSS npn13G2 Nx=1
XQN5 PG VBE EN8 VSS npn13G2 Nx=1
XQN6 PG VBE EN8 VSS npn13G2 Nx=1
XQN7 PG VBE EN8 VSS npn13G2 Nx=1
XQN8 PG VBE EN8 VSS npn13G2 Nx=1

* Vt ln 8 over 2.7 kOhm, 20 uA at 27 C
XR1 EN8 VSS VSS rppd w=1u l=9.5u

* start-up: injects into VBE while the core current is missing
XM5 SU PG VCC VCC sg13_hv_pmos w=50u l=0.5u ng=5
XRSU SU VSS VSS rppd w=0.5u l=200u
XMS1 SI SU VCC VCC sg13_hv_pmos w=4u l=0.45u
XMS2 VBE PWDN SI VCC sg13_hv_pmos w=1u l=1u

* NMOS line at 60 uA, PG2 at 300 uA
* The large mirrors hang on PG2 because on PG their gate charge delayed the core by 400 ns.
XM6 NB PG VCC VCC sg13_hv_pmos w=150u l=0.5u ng=15
XMNB NB NB VSS VSS sg13_hv_nmos w=60u l=1u ng=6
XMN2 PG2 NB VSS VSS sg13_hv_nmos w=300u l=1u ng=30
XMP2 PG2 PG2 VCC VCC sg13_hv_pmos w=375u l=0.5u ng=36

* power-down
XMD1 PG EN VCC VCC sg13_hv_pmos w=10u l=0.45u
XMD2 VBE PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD3 NB PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD4 PG2 EN VCC VCC sg13_hv_pmos w=10u l=0.45u
.ends bias_core

* VB1 buffer
* FB is the input of the fast shunt loop and RFB the base of the Q1 replica; both are VB1 in use.
.subckt bias_vb1 PWDN EN PG2 OUT FB RFB VCC VSS

* coarse reference: one replica unit as a diode, 80 uA
XMRB RB PG2 VCC VCC sg13_hv_pmos w=100u l=0.5u ng=10
XQRB RB RB ERB VSS npn13G2 Nx=1
XRRB ERB ECB VSS rsil w=1u l=58u
XRCB ECB VSS VSS rppd w=4u l=9.5u

* noise filter, 4.7 kOhm and 10 pF; the replica's collector current corrects REFB through it
XRD RB REFB VSS rppd w=1u l=18u
XCF REFB VSS cap_cmim w=82u l=82u
XMRP REFB PG2 VCC VCC sg13_hv_pmos w=400u l=0.5u ng=40

* Q1 replica: four Nx=1 units at 80 uA, 1/8 of Q1's density
* The rsil part stands for Re1 and Q1's own resistance, the rppd part (R1/4 at four times
* the core current) for Vt ln 8, so the offset follows temperature.
XQR1 REFB RFB ER1 VSS npn13G2 Nx=1
XQR2 REFB RFB ER2 VSS npn13G2 Nx=1
XQR3 REFB RFB ER3 VSS npn13G2 Nx=1
XQR4 REFB RFB ER4 VSS npn13G2 Nx=1
XRR1 ER1 EC1 VSS rsil w=1u l=58u
XRR2 ER2 EC2 VSS rsil w=1u l=58u
XRR3 ER3 EC3 VSS rsil w=1u l=58u
XRR4 ER4 EC4 VSS rsil w=1u l=58u
XRC1 EC1 VSS VSS rppd w=4u l=9.5u
XRC2 EC2 VSS VSS rppd w=4u l=9.5u
XRC3 EC3 VSS VSS rppd w=4u l=9.5u
XRC4 EC4 VSS VSS rppd w=4u l=9.5u

* fast error pair, resistor tail and 1.5 kOhm load
XQA BS REFB ET VSS npn13G2 Nx=1
XQB VCC FB ET VSS npn13G2 Nx=1
XRT ET VSS VSS rppd w=4u l=2.5u
XMRC RCT PWDN VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2
XRC RCT BS VSS rppd w=1u l=5.5u

* shunt at about 0.7 mA, 600 uA pull-up
XQS OUT BS VSS VSS npn13G2 Nx=2
XMUP OUT PG2 VCC VCC sg13_hv_pmos w=750u l=0.5u ng=75

* wake-up boost, on only while BS is pulled low
XMBO BOS BS VCC VCC sg13_hv_pmos w=4u l=1u
XMBS OUT PWDN BOS VCC sg13_hv_pmos w=8u l=0.45u

* VB1 decoupling, 30 pF
XCO OUT VSS cap_cmim w=141u l=141u

* power-down
XMD1 OUT PWDN VSS VSS sg13_hv_nmos w=10u l=0.45u
XMD2 BS PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD3 REFB PWDN VSS VSS sg13_hv_nmos w=4u l=0.45u
XMD4 RB PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bias_vb1

* VCCR regulator
* FB is the input of the fast voltage loop (VCCR in use). SENSE trims its reference slowly.
.subckt bias_reg PWDN EN PG PG2 NB SENSE OUT FB VCC VSS

* reference: diode plus 80 uA in 3 kOhm plus the trim current
* With no trim current REF sits at 1.06 to 1.1 V, above the dead state of the chain.
XMRA REF PG2 VCC VCC sg13_hv_pmos w=100u l=0.5u ng=10
XRX REF RD VSS rppd w=1u l=11.5u
XQD RD RD VSS VSS npn13G2 Nx=1
XCR REF VSS cap_cmim w=37u l=37u

* error pair, 60 uA tail
XMT TS NB VSS VSS sg13_hv_nmos w=60u l=1u ng=6
XMA GP REF TS VSS sg13_hv_nmos w=125u l=1u ng=12
XMB DR FB TS VSS sg13_hv_nmos w=125u l=1u ng=12
XML1 DR DR VCC VCC sg13_hv_pmos w=250u l=1u ng=25
XML2 GP DR VCC VCC sg13_hv_pmos w=250u l=1u ng=25

* pass device, 8 mA within 0.2 V at ss_cold
XMP OUT GP VCC VCC sg13_hv_pmos w=4000u l=0.45u ng=400

* VCCR decoupling, 200 pF
XCO OUT VSS cap_cmim w=365u l=365u

* reference drop for stage B: 50 uA in 60 times its Re
XMDR DREF PG2 VCC VCC sg13_hv_pmos w=62.5u l=0.5u ng=6
XRDR DREF VSS VSS rsil w=2u l=308u

* trim amplifier, degenerated to keep the loop below 100 kHz
* Its tail hangs from OUT, so it stays off until the regulator is up and can't wind the
* held trim while stage B is still dead during a wake-up.
XRTT OUT TTR VSS rppd w=0.5u l=240u
XMTE TT PWDN TTR VCC sg13_hv_pmos w=2u l=0.45u
XRGS TT TS1 VSS rppd w=0.5u l=80u
XRGR TT TR1 VSS rppd w=0.5u l=80u
XMS TO SENSE TS1 VCC sg13_hv_pmos w=10u l=2u
XMR DN DREF TR1 VCC sg13_hv_pmos w=10u l=2u
XMN1 DN DN VSS VSS sg13_hv_nmos w=5u l=2u
XMN2 TO DN VSS VSS sg13_hv_nmos w=5u l=2u

* held trim
* C_T (8 pF) sits between TRIM and VTH, the gate of a diode that matches XMTR, so a cold start
* begins at mid-range. The transmission gate cuts the amplifier off in power-down, where its
* input devices would otherwise drain C_T.
XMGN TRIM EN TO VSS sg13_hv_nmos w=2u l=0.45u
XMGP TRIM PWDN TO VCC sg13_hv_pmos w=4u l=0.45u
XMV VTH VTH SV VCC sg13_hv_pmos w=200u l=1u ng=20
XRSV VCC SV VSS rppd w=10u l=50u
XMVS VTH NB VSS VSS sg13_hv_nmos w=36u l=1u ng=4
XMTR TD TRIM ST VCC sg13_hv_pmos w=200u l=1u ng=20
XRST VCC ST VSS rppd w=10u l=50u
XMTS REF PWDN TD VCC sg13_hv_pmos w=20u l=0.45u
XCT TRIM VTH cap_cmim w=73u l=73u

* power-down
XMD1 GP EN VCC VCC sg13_hv_pmos w=20u l=0.45u
XMD2 OUT PWDN VSS VSS sg13_hv_nmos w=40u l=0.45u
XMD3 REF PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD4 RD PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMD5 DN PWDN VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends bias_reg

* stage B header, about 6 Ohm on at 1.425 V
.subckt bias_header PWDN OUT VCC VSS
XMH OUT PWDN VCC VCC sg13_hv_pmos w=3000u l=0.45u ng=300
XMD OUT PWDN VSS VSS sg13_hv_nmos w=10u l=0.45u
XCO OUT VSS cap_cmim w=82u l=82u
.ends bias_header

.subckt bias PWDN SENSE VB1 VCCR VCCS VCC VSS
XCTRL PWDN EN VCC VSS bias_ctrl
XCORE PWDN EN PG PG2 NB VCC VSS bias_core
XVB1 PWDN EN PG2 VB1 VB1 VB1 VCC VSS bias_vb1
XREG PWDN EN PG PG2 NB SENSE VCCR VCCR VCC VSS bias_reg
XHDR PWDN VCCS VCC VSS bias_header
.ends bias
