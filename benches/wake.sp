Chapip wake bench: wake-up from four power-down cases, against the live operating point
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ilight 0 pd PWL(0 0 1 0)
xload OUT 0 la_load

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
save v(OUT) i(vidd) v(pwdn_drive) v(i_q1) v(i_qa) v(i_qb) v(i_qf)
set hbt_collectors = ( )
set hbt_emitters = ( )
setplot const
let vce_max = -1e99

* live operating points, unlit and at 110 uA
alter @vpwdn[pwl] = [ 0 0 1 0 ]
alter @ilight[pwl] = [ 0 0 1 0 ]
op
wrdata wake_op_dark v(OUT) i(vidd) v(i_q1) v(i_qa) v(i_qb) v(i_qf)
alter @ilight[pwl] = [ 0 110e-6 1 110e-6 ]
op
wrdata wake_op_lit v(OUT) i(vidd) v(i_q1) v(i_qa) v(i_qb) v(i_qf)
.endc

.control
set wake_cases = ( short unbounded dark_to_lit lit_to_dark )
.endc

.include wake_cases.inc
.end
