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

  * each noise run makes two more plots; with the old ones gone the next is noise1 again
  destroy all
end

* VB1's own noise, unlit, against its budget of 0.15 nV/rtHz above 50 MHz
alter ipd dc = 0
noise v(xdut.vb1) Ipd dec 20 50meg 20g
setplot noise1
let vb1_noise_nv = 1e99
let vb1_noise_nv = vecmax(onoise_spectrum) * 1e9
if vb1_noise_nv ge 1e98
  echo "noise bench: VB1 noise not measured"
  quit 1
end
print vb1_noise_nv
.endc
.end
