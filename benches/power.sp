Chapip power bench: supply power, enabled and unlit
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ipd 0 pd DC 0
xload OUT 0 la_load

.control
set num_threads=1
option noinit
save v(VCC) i(vidd)
let power_w = 1e99

* 300 ns from the operating point, mean over the last 50 ns
tran 0.1n 300n
let supply_power = v(VCC) * i(vidd)
meas tran power_w avg supply_power from=250n to=300n

if abs(power_w) ge 1e98
  echo "power bench: a measurement failed, no figures printed"
  quit 1
end
let p_mw = power_w * 1e3
print p_mw
.endc
.end
