Chapip ac bench: transimpedance, bandwidth, peaking, flatness and group delay at three lights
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

* Average photocurrents in uA; benches/figures.py reads ac_0, ac_60 and ac_110 and prints
* every figure once for each. The sweep starts at 100 Hz, far below the trim corner of any
* mismatch sample, and its points are those of the figures' definitions.
foreach light 0 60 110
  let light_a = $light * 1e-6
  alter ipd dc = $&light_a
  op
  let i_q1_ma = v(i_q1)
  let i_qa_ma = v(i_qa)
  let i_qb_ma = v(i_qb)
  let i_qf_ma = v(i_qf)
  let vout_v = v(OUT)
  print i_q1_ma i_qa_ma i_qb_ma i_qf_ma vout_v
  ac dec 100 100 100g
  set response_file = ac_$light
  wrdata $response_file real(v(OUT)) imag(v(OUT))
end
.endc
.end
