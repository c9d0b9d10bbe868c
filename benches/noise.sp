Chapip noise bench: output noise at the load, referred to the input by benches/figures.py
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ipd 0 pd DC 0 AC 1
xload OUT 0 la_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT)

* up to 200 GHz, so that twice a wide corner bandwidth stays inside the sweep
ac dec 100 10k 200g
wrdata noise_ac.txt real(v(OUT)) imag(v(OUT))

* .noise saves nothing under a save list, so the list is cleared first
delete all
noise v(OUT) Ipd dec 100 10k 200g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
