Chapip overload bench: PRBS7 eye and chain Vce at a large optical modulation and average
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
* OMA (peak to peak) and average photocurrent, set with --at; the low level is 10 uA unless
* the average is set too
.param oma=100u
.param average={oma/2 + 10u}

* PRBS7 as -0.5 to 0.5 V, turned into photocurrent around the average
.include prbs7_unit_pwl.inc
Gpd 0 pd pattern 0 {oma}
Iaverage 0 pd DC {average}
xload OUT 0 la_load

.control
set num_threads=1
option noinit
* a stage driven into saturation needs gear to get through
option method=gear
set wr_singlescale
set wr_vecnames

* chain HBTs as collector and emitter nodes: Q1, QA, QB, QF
set hbt_collectors = ( xdut.x1 xdut.x2 xdut.x3 xdut.xef.c )
set hbt_emitters = ( xdut.xcore.e1 xdut.xcore.ea xdut.sense xdut.xef.e )
save v(OUT)
foreach node $hbt_collectors $hbt_emitters
  save v($node)
end

tran 1p 15.24n
wrdata eye_mid v(OUT)

let vce_max = -1e99
let k = 1
repeat $#hbt_collectors
  let vce = 1e99
  let vce = vecmax(v($hbt_collectors[$&k]) - v($hbt_emitters[$&k]))
  if vce gt vce_max
    let vce_max = vce
  end
  let k = k + 1
end
if abs(vce_max) ge 1e98
  echo "overload bench: a Vce could not be read, no figures printed"
  quit 1
end
let vce_max_v = vce_max
print vce_max_v
.endc
.end
