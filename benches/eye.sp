Chapip eye bench: PRBS7 at 25 Gb/s, 10 and 110 uA, from the operating point at 60 uA
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
.include prbs7_pwl.inc
xload OUT 0 la_load

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
save v(OUT)

* three PRBS7 periods of 127 bits at 40 ps: one of warm-up, two judged
tran 0.5p 15.24n
wrdata eye_tran.txt v(OUT)
.endc
.end
