* Chapip testbench harness, included by every bench

* supply feed and current sense
Vsupply vdd_source 0 {vdd}
Rfeed vdd_source feed_mid 0.5
Lfeed feed_mid feed_end 0.2n
Vidd feed_end VCC 0

* power-down drive
* Each bench sets pwdn_rise and pwdn_fall (in seconds, rise before fall). A bench that never
* powers down puts both beyond the end of its run.
Vpwdn pwdn_drive 0 PWL(0 0 {pwdn_rise} 0 {pwdn_rise+50p} {vdd} {pwdn_fall} {vdd} {pwdn_fall+50p} 0)
Rpwdn pwdn_drive PWDN 1k

* photodiode model
* The bench places the photocurrent source itself, from node 0 into pd.
Cpd pd 0 80f
Rpd pd 0 1meg
Rsource pd IN 20

* device under test
xdut IN OUT PWDN VCC 0 chapip

* The drawn core's HBTs (X9 to X20 of the extracted netlist) get the same thermal start as
* the cells give their own; in a schematic run these nodes do not exist and ngspice ignores them.
.nodeset v(xdut.xcore.x9.t)=0 v(xdut.xcore.x10.t)=0 v(xdut.xcore.x11.t)=0 v(xdut.xcore.x12.t)=0 v(xdut.xcore.x13.t)=0 v(xdut.xcore.x14.t)=0 v(xdut.xcore.x15.t)=0 v(xdut.xcore.x16.t)=0 v(xdut.xcore.x17.t)=0 v(xdut.xcore.x18.t)=0 v(xdut.xcore.x19.t)=0 v(xdut.xcore.x20.t)=0

* load model of the limiting-amplifier input
* Placed by each bench as xload OUT 0 la_load, except where the output port replaces it.
.subckt la_load P N
xres P N N rppd w=4u l=0.501u b=0
xcap P N cap_cmim w=5.72u l=5.72u
.ends la_load

* stage currents in mA
* Each emitter resistor has a replica here, with the geometry of its cell, carrying exactly
* 1 mA, so its voltage is the resistance in kOhm at the corner being run. The replicas must
* follow the cells when those change (Re1, Re of stages A and B, the pull-down).
Iref_re1 0 ref_re1 1m
xref_re1 ref_re1 0 0 rppd w=66u l=1u b=0
Iref_rea 0 ref_rea 1m
xref_rea ref_rea 0 0 rppd w=25.4u l=1u b=0
Iref_reb 0 ref_reb 1m
xref_reb ref_reb 0 0 rppd w=16.5u l=1u b=0
Iref_pulldown 0 ref_pulldown 1m
xref_pulldown ref_pulldown 0 0 rppd w=1u l=4.35u b=0
Iref_backterm 0 ref_backterm 1m
xref_backterm ref_backterm 0 0 rppd w=6u l=0.88u b=0
Bi_q1 i_q1 0 V=v(xdut.xcore.e1)/v(ref_re1)
Bi_qa i_qa 0 V=v(xdut.xcore.ea)/v(ref_rea)
Bi_qb i_qb 0 V=v(xdut.sense)/v(ref_reb)
Bi_qf i_qf 0 V=v(xdut.xef.e)/v(ref_pulldown)+(v(xdut.xef.e)-v(OUT))/v(ref_backterm)
