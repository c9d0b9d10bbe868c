* Chapip wake-up cases, run by the wake and op benches
* Each case ends 1 us after PWDN falls, and its light is stepped 250 ns into the power-down:
*   short         enabled, then 500 ns of power-down, unlit
*   unbounded     from the power-down operating point, which is the state after any length
*                 of power-down, unlit
*   dark_to_lit   enabled unlit, 500 ns of power-down, 110 uA from halfway through it
*   lit_to_dark   enabled at 110 uA, 500 ns of power-down, unlit from halfway through it
*   pulse         enabled, then 40 ns of power-down, unlit (op only)
* The including deck lists the cases it runs in wake_cases, in this order, and defines Ilight
* (a PWL from 0 into pd), the lists hbt_collectors and hbt_emitters (empty where Vce is not
* read) and const.vce_max. Each case writes wake_CASE with OUT, the supply current, the PWDN
* drive and the four stage currents.
.control
setplot const
compose wake_from_pd values 0 1 0 0 0
compose wake_fall values 510e-9 20e-9 510e-9 510e-9 50e-9
compose wake_before values 0 0 0 110e-6 0
compose wake_after values 0 0 110e-6 0 0
let vdd_now = @vsupply[dc]
set vdd_value = "$&vdd_now"

* The power-down operating point needs more iterations at ss_cold
option itl1=2000 itl6=2000

let k = 0
foreach case $wake_cases
  setplot const
  let t_fall = wake_fall[k]
  let t_fall_end = t_fall + 50e-12
  let t_stop = t_fall + 1e-6
  let light_before = wake_before[k]
  let light_after = wake_after[k]
  set fall = "$&t_fall"
  set fall_end = "$&t_fall_end"
  set stop = "$&t_stop"
  set before = "$&light_before"
  set after = "$&light_after"
  if wake_from_pd[k]
    alter @vpwdn[pwl] = [ 0 $vdd_value $fall $vdd_value $fall_end 0 ]
  else
    alter @vpwdn[pwl] = [ 0 0 10e-9 0 10.05e-9 $vdd_value $fall $vdd_value $fall_end 0 ]
  end
  alter @ilight[pwl] = [ 0 $before 260e-9 $before 260.05e-9 $after ]

  tran 0.2n $stop
  set wake_file = wake_$case
  wrdata $wake_file v(OUT) i(vidd) v(pwdn_drive) v(i_q1) v(i_qa) v(i_qb) v(i_qf)

  * Vce of every listed HBT over the whole case, entry to power-down included. A node that
  * can't be read leaves 1e99.
  let n = 1
  repeat $#hbt_collectors
    let vce = 1e99
    let vce_now = v($hbt_collectors[$&n]) - v($hbt_emitters[$&n])
    meas tran vce max vce_now
    if vce gt const.vce_max
      let const.vce_max = vce
    end
    let n = n + 1
  end
  let const.k = const.k + 1
end
.endc
