Chapip noise bench: output noise at the load at three lights, referred to the input by benches/figures.py
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ipd 0 pd DC 0 AC 1
xload OUT 0 la_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* up to 200 GHz, so that twice a wide corner bandwidth stays inside the sweep
foreach light 0 60 110
  let light_a = $light * 1e-6
  alter ipd dc = $&light_a
  save v(OUT)
  ac dec 100 10k 200g
  set response_file = noise_ac_$light
  wrdata $response_file real(v(OUT)) imag(v(OUT))

  * .noise saves nothing under a save list, so the list is cleared first
  delete all
  noise v(OUT) Ipd dec 100 10k 200g
  setplot noise1
  set spectrum_file = noise_spectrum_$light
  wrdata $spectrum_file onoise_spectrum
end
.endc
.end
