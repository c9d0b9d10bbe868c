Chapip sparam bench: output reflection from a 50 Ohm port, load model removed
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ipd 0 pd DC 0

* output port
* With an AC source of 1 behind 50 Ohm, S22 is 2 v(OUT) - 1.
Vport port 0 DC 0 AC 1
Rport port OUT 50

.control
set num_threads=1
save v(OUT)
let s22_peak = 1e99

ac dec 100 10meg 15g
let s22 = db(2 * v(OUT) - 1)
meas ac s22_peak max s22 from=10e6 to=15e9

if abs(s22_peak) ge 1e98
  echo "sparam bench: a measurement failed, no figures printed"
  quit 1
end
let s22_db = s22_peak
print s22_db
.endc
.end
