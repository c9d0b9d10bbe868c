Chapip startup bench: 20 us supply ramp with PWDN low, then one power-down cycle
.include harness.sp
.include ../cells/chapip.sp

* PWDN pulses high for 500 ns, 2.5 us after the ramp ends
.param pwdn_rise=22.5u pwdn_fall=23u
Ipd 0 pd DC 0
xload OUT 0 la_load

.control
set num_threads=1
option noinit
save i(vidd) v(i_q1) v(i_qa) v(i_qb) v(i_qf)

let vdd_v = @vsupply[dc]
set vdd_value = "$&vdd_v"

* Unlit, then at 110 uA: each case prints its idd_ratio and live_err_pct.
foreach light 0 110e-6
alter ipd dc = $light
alter @vsupply[dc] = $vdd_value

* sentinels, since a failed let or meas keeps its old value
setplot const
foreach name op_q1 op_qa op_qb op_qf idd_ramp idd_cycle
  let $name = 1e99
end
foreach stage q1 qa qb qf
  let ramp_$stage = 1e99
  let cycle_$stage = 1e99
end

* live operating point at the full supply
op
let const.op_q1 = v(i_q1)
let const.op_qa = v(i_qa)
let const.op_qb = v(i_qb)
let const.op_qf = v(i_qf)

* cold start: the supply ramps from 0 V, and the transient starts from the all-off state
alter @vsupply[dc] = 0
alter @vsupply[pwl] = [ 0 0 20e-6 $vdd_value ]
tran 2n 25.5u 0 5n

* 2 us after the ramp, and 2 us after the power-down cycle
meas tran idd_ramp_a avg i(vidd) from=21.9u to=22u
meas tran idd_cycle_a avg i(vidd) from=25.4u to=25.5u
let const.idd_ramp = idd_ramp_a
let const.idd_cycle = idd_cycle_a
foreach stage q1 qa qb qf
  meas tran ramp_value find v(i_$stage) at=22u
  let const.ramp_$stage = ramp_value
  let ramp_value = 1e99
  meas tran cycle_value find v(i_$stage) at=25.5u
  let const.cycle_$stage = cycle_value
  let cycle_value = 1e99
end

setplot const
let failed = 0
foreach name op_q1 op_qa op_qb op_qf idd_ramp idd_cycle ramp_q1 ramp_qa ramp_qb ramp_qf cycle_q1 cycle_qa cycle_qb cycle_qf
  let failed = failed + (abs($name) ge 1e98)
end

* A dead stage would match a dead operating point, so every stage must carry at least 0.5 mA.
foreach stage q1 qa qb qf
  let failed = failed + (op_$stage lt 0.5)
end
if failed gt 0
  echo "startup bench: a measurement failed or a stage is off at the operating point at $light A"
  quit 1
end

* largest stage-current error against the live operating point, after the ramp and after the cycle
let live_err = 0
foreach stage q1 qa qb qf
  let err_ramp = abs(ramp_$stage / op_$stage - 1)
  let err_cycle = abs(cycle_$stage / op_$stage - 1)
  let live_err = max(live_err, max(err_ramp, err_cycle))
end
let live_err_pct = live_err * 100
let idd_ratio = idd_ramp / idd_cycle
echo "startup case at $light A"
print idd_ratio live_err_pct
destroy all
end
.endc
.end
