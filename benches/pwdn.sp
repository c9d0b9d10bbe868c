Chapip pwdn bench: supply current and base levels after 500 ns of power-down
.include harness.sp
.include ../cells/chapip.sp

* enabled for 20 ns from the operating point, then powered down to the end
.param pwdn_rise=20n pwdn_fall=1
Ipd 0 pd DC 0
xload OUT 0 la_load

.control
set num_threads=1
option noinit

* base node of every HBT on the chip
set hbt_bases = ( xdut.b1 xdut.ba xdut.bb xdut.bf )
* bias: the core's Q1 and QN, the replicas QR1 to QR4 (on VB1), QD, QDH
set hbt_bases = ( $hbt_bases xdut.xbias.xcore.vbe xdut.vb1 xdut.xbias.xreg.rd xdut.xbias.xreg.dh )

save i(vidd)
foreach node $hbt_bases
  save v($node)
end
let current_a = 1e99
let vbase_max_v = -1e99

tran 0.1n 520n
meas tran current_a avg i(vidd) from=470n to=520n

* A node that can't be read leaves its sentinel in the maximum.
foreach node $hbt_bases
  let base_v = 1e99
  meas tran base_v find v($node) at=520n
  if base_v gt vbase_max_v
    let vbase_max_v = base_v
  end
end

if (abs(current_a) ge 1e98) + (abs(vbase_max_v) ge 1e98)
  echo "pwdn bench: a measurement failed, no figures printed"
  quit 1
end
let idd_ua = current_a * 1e6
let vbase_max_mv = vbase_max_v * 1e3
print idd_ua vbase_max_mv
.endc
.end
