Chapip pwdn bench: supply current and base levels in power-down, steady and after 500 ns
.include harness.sp
.include ../cells/chapip.sp

* enabled for 20 ns from the operating point, then powered down to the end
.param pwdn_rise=20n pwdn_fall=1
Ilight 0 pd PWL(0 0 1 0)
xload OUT 0 la_load

.control
set num_threads=1
option noinit
* the power-down operating point needs more iterations at ss_cold
option itl1=2000 itl6=2000

* base node of every HBT on the chip
set hbt_bases = ( xdut.b1 xdut.ba xdut.bb xdut.bf )
* bias: the core's Q1 and QN, the replicas QR1 to QR6 (on VB1), QD, QDH, the header's QG
set hbt_bases = ( $hbt_bases xdut.xbias.xcore.vbe xdut.vb1 xdut.xbias.xreg.rd xdut.xbias.xreg.dh )
set hbt_bases = ( $hbt_bases xdut.xbias.xhdr.tap )

save i(vidd)
foreach node $hbt_bases
  save v($node)
end

* Three cases, each printing idd_ua and vbase_max_mv: 1 and 2 the power-down operating point
* (any length of power-down) unlit and at 110 uA, 3 the state 500 ns after an enabled start.
let vdd_now = @vsupply[dc]
set vdd_value = "$&vdd_now"
foreach case 1 2 3
  setplot const
  let current_a = 1e99
  let vbase_max_v = -1e99
  if $case = 3
    alter @ilight[pwl] = [ 0 0 1 0 ]
    alter @vpwdn[pwl] = [ 0 0 20e-9 0 20.05e-9 $vdd_value ]
    tran 0.1n 520n
    meas tran current_a avg i(vidd) from=470n to=520n
    set at_time = 520n
  else
    if $case = 2
      alter @ilight[pwl] = [ 0 110e-6 1 110e-6 ]
    end
    alter @vpwdn[pwl] = [ 0 $vdd_value 1 $vdd_value ]
    tran 0.1n 20n
    meas tran current_a avg i(vidd) from=10n to=20n
    set at_time = 20n
  end

  * A node that can't be read leaves its sentinel in the maximum.
  foreach node $hbt_bases
    let base_v = 1e99
    meas tran base_v find v($node) at=$at_time
    if base_v gt vbase_max_v
      let vbase_max_v = base_v
    end
  end

  if (abs(current_a) ge 1e98) + (abs(vbase_max_v) ge 1e98)
    echo "pwdn bench: a measurement failed in case $case, no figures printed"
    quit 1
  end
  let idd_ua = current_a * 1e6
  let vbase_max_mv = vbase_max_v * 1e3
  echo "pwdn case $case"
  print idd_ua vbase_max_mv
end
.endc
.end
