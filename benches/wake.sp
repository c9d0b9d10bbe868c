Chapip wake bench: wake-up after 500 ns of power-down, checked against the live operating point
.include harness.sp
.include ../cells/chapip.sp

* enabled for 10 ns from the operating point, powered down for 500 ns, then 1 us awake
.param pwdn_rise=10n pwdn_fall=510n
Ipd 0 pd DC 0
xload OUT 0 la_load

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
save v(OUT) i(vidd) v(pwdn_drive) v(i_q1) v(i_qa) v(i_qb) v(i_qf)

op
wrdata wake_op.txt v(i_q1) v(i_qa) v(i_qb) v(i_qf)

tran 0.1n 1510n
wrdata wake_tran.txt v(OUT) i(vidd) v(pwdn_drive) v(i_q1) v(i_qa) v(i_qb) v(i_qf)
.endc
.end
