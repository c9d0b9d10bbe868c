Chapip ac bench: transimpedance, bandwidth, peaking and group delay into the load model
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ipd 0 pd DC 0 AC 1
xload OUT 0 la_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT) v(i_q1) v(i_qa) v(i_qb) v(i_qf)

* A failed meas or let keeps the old value of its vector, so every figure starts at a
* sentinel of 1e99 and any figure still near it stops the run.
let i_q1_ma = 1e99
let i_qa_ma = 1e99
let i_qb_ma = 1e99
let i_qf_ma = 1e99
let vout_v = 1e99
let mid_db = 1e99
let bw_hz = 1e99
let peak_db = 1e99
let lf_db = 1e99

* operating point, photodiode unlit
op
let i_q1_ma = v(i_q1)
let i_qa_ma = v(i_qa)
let i_qb_ma = v(i_qb)
let i_qf_ma = v(i_qf)
let vout_v = v(OUT)

* response from 10 kHz, below the corner of the VCCR loop
ac dec 100 10k 100g
let zdb = db(v(OUT))
meas ac mid_db avg zdb from=0.5e9 to=2e9
let level = mid_db - 3
meas ac bw_hz when zdb=$&level fall=1 from=2e9
meas ac peak_db max zdb from=0.5e9 to=100e9
meas ac lf_db find zdb at=10e6
wrdata ac_response.txt real(v(OUT)) imag(v(OUT))

let zt_dbohm = mid_db
let bw_ghz = bw_hz / 1e9
let peaking_db = peak_db - zt_dbohm
if peaking_db lt 0
  let peaking_db = 0
end
let zt_lf_db = lf_db - zt_dbohm

let failed = (abs(i_q1_ma) ge 1e98) + (abs(i_qa_ma) ge 1e98) + (abs(i_qb_ma) ge 1e98)
let failed = failed + (abs(i_qf_ma) ge 1e98) + (abs(vout_v) ge 1e98)
let failed = failed + (abs(zt_dbohm) ge 1e98) + (abs(bw_ghz) ge 1e89) + (abs(peaking_db) ge 1e98)
let failed = failed + (abs(zt_lf_db) ge 1e98)
if failed
  echo "ac bench: a measurement failed, no figures printed"
  quit 1
end

print zt_dbohm bw_ghz peaking_db zt_lf_db
print i_q1_ma i_qa_ma i_qb_ma i_qf_ma vout_v
.endc
.end
