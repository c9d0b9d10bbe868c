Chapip eye bench: PRBS7 at 25 Gb/s, 100 uApp at 60 and at 110 uA of average photocurrent
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
* PRBS7 of 10 and 110 uA; Ishift lifts it to 60 and 160 uA for the top of the input range
.include prbs7_pwl.inc
Ishift 0 pd DC 0
xload OUT 0 la_load

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
save v(OUT)

* Each case starts from the operating point at its pattern average. Three PRBS7 periods of
* 127 bits at 40 ps: one of warm-up, two judged.
tran 1p 15.24n
wrdata eye_mid v(OUT)
alter ishift dc = 50e-6
tran 1p 15.24n
wrdata eye_top v(OUT)
.endc
.end
