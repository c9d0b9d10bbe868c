Chapip op bench: Vce over whole transients (settled, wake-up, overload eye) and bias headroom
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ilight 0 pd PWL(0 0 1 0)
xload OUT 0 la_load

* PRBS7 of 10 and 110 uA (Ipd) with 50 uA more beside it: the top of the stated input range,
* 100 uApp at 110 uA of average photocurrent
.include prbs7_pwl.inc
Ishift 0 pd DC 0
* VSS as a node the lists can name
Vzero zero 0 0

.control
set num_threads=1
* gmin back at its default here, because with 1e-10 the ss_cold runs lost an operating point
option gmin=1e-12
option noinit

* device lists
* Every HBT on the chip, as collector and emitter nodes in the same order.
* chain: Q1, QA, QB, QF (its collector behind the 36 Ohm resistor)
set hbt_collectors = ( xdut.x1 xdut.x2 xdut.x3 xdut.xef.c )
set hbt_emitters = ( xdut.xcore.e1 xdut.xcore.ea xdut.sense xdut.xef.e )
* bias: core Q1 and QN (QN behind its cascode), the Q1 replicas QR1 to QR6, QD, QDH, the
* header's QG
set hbt_collectors = ( $hbt_collectors xdut.xbias.xcore.vbe xdut.xbias.xcore.cn xdut.vb1 )
set hbt_emitters = ( $hbt_emitters zero xdut.xbias.xcore.en8 xdut.xbias.xvb1.er )
set hbt_collectors = ( $hbt_collectors xdut.xbias.xreg.rd xdut.xbias.xreg.dh xdut.xbias.xhdr.gs )
set hbt_emitters = ( $hbt_emitters zero xdut.xbias.xreg.dref zero )

* Bias HBTs, as collector and base nodes in the same order. The diodes (core Q1, QR1 to QR6,
* QD, QDH) have no Vbc and are left out, and so is QG, which is cut off once the headers are on.
set bias_hbt_collectors = ( xdut.xbias.xcore.cn )
set bias_hbt_bases = ( xdut.xbias.xcore.vbe )

* Bias MOS other than switches, as device paths. Left out as switches: every power-down
* device (xmd*), xctrl, the start-up injector xms1 and xms2 and its sense xm5, which runs in
* triode by design, the hold gates xmgn, xmgp, xmfs, xmcn, xmcp, xmps, the trim gates xmte
* and xmts, and the headers with their release (xhdr).
set bias_mos = ( n.xdut.xbias.xcore.xm3.nsg13_hv_pmos n.xdut.xbias.xcore.xm4.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xcore.xm6.nsg13_hv_pmos n.xdut.xbias.xcore.xmp2.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xcore.xmnb.nsg13_hv_nmos n.xdut.xbias.xcore.xmn2.nsg13_hv_nmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xcore.xmc.nsg13_hv_nmos n.xdut.xbias.xcore.xmcg.nsg13_hv_nmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xvb1.xmf.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xmra.nsg13_hv_pmos n.xdut.xbias.xreg.xml1.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xml2.nsg13_hv_pmos n.xdut.xbias.xreg.xmp.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xmdr.nsg13_hv_pmos n.xdut.xbias.xreg.xms.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xmr.nsg13_hv_pmos n.xdut.xbias.xreg.xmv.nsg13_hv_pmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xmtr.nsg13_hv_pmos n.xdut.xbias.xreg.xmt.nsg13_hv_nmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xma.nsg13_hv_nmos n.xdut.xbias.xreg.xmb.nsg13_hv_nmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xmn1.nsg13_hv_nmos n.xdut.xbias.xreg.xmn2.nsg13_hv_nmos )
set bias_mos = ( $bias_mos n.xdut.xbias.xreg.xmvs.nsg13_hv_nmos )

save v(OUT) i(vidd) v(pwdn_drive) v(i_q1) v(i_qa) v(i_qb) v(i_qf)
foreach node $hbt_collectors $hbt_emitters $bias_hbt_collectors $bias_hbt_bases
  save v($node)
end

* Results of both cases live in the const plot, because each tran opens its own plot.
* A failed let or meas keeps the old value, so each starts at a sentinel of 1e99.
setplot const
let vce_max = -1e99
let headroom_min = 1e99
let headroom_count = 0
foreach name i_q1_ma i_qa_ma i_qb_ma i_qf_ma vout_v i_q1_lit_ma i_qa_lit_ma i_qb_lit_ma i_qf_lit_ma vout_lit_v
  let $name = 1e99
end

* eye at the top of the input range, from its operating point at the pattern average
alter ishift dc = 50e-6
tran 2p 15.24n
let k = 1
repeat $#hbt_collectors
  let vce = 1e99
  let vce = vecmax(v($hbt_collectors[$&k]) - v($hbt_emitters[$&k]))
  if vce gt const.vce_max
    let const.vce_max = vce
  end
  let k = k + 1
end
alter ishift dc = 0
alter @ipd[pwl] = [ 0 0 1 0 ]

* unlit, then lit, each 200 ns from its own operating point
foreach lit 0 1
  if $lit
    alter @ilight[pwl] = [ 0 110e-6 1 110e-6 ]
  end
  tran 0.1n 200n
  let last = length(time) - 1

  let k = 1
  repeat $#hbt_collectors
    let vce = 1e99
    let vce = vecmax(v($hbt_collectors[$&k]) - v($hbt_emitters[$&k]))
    if vce gt const.vce_max
      let const.vce_max = vce
    end
    let k = k + 1
  end

  let k = 1
  repeat $#bias_hbt_collectors
    let margin = -1e99
    let margin = 0.3 - v($bias_hbt_bases[$&k])[last] + v($bias_hbt_collectors[$&k])[last]
    if margin lt const.headroom_min
      let const.headroom_min = margin
    end
    let const.headroom_count = const.headroom_count + 1
    let k = k + 1
  end

  let k = 1
  repeat $#bias_mos
    let margin = -1e99
    let margin = @$bias_mos[$&k][vds] - @$bias_mos[$&k][vdss]
    if margin lt const.headroom_min
      let const.headroom_min = margin
    end
    let const.headroom_count = const.headroom_count + 1
    let k = k + 1
  end

  if $lit
    let const.i_q1_lit_ma = v(i_q1)[last]
    let const.i_qa_lit_ma = v(i_qa)[last]
    let const.i_qb_lit_ma = v(i_qb)[last]
    let const.i_qf_lit_ma = v(i_qf)[last]
    let const.vout_lit_v = v(OUT)[last]
  else
    let const.i_q1_ma = v(i_q1)[last]
    let const.i_qa_ma = v(i_qa)[last]
    let const.i_qb_ma = v(i_qb)[last]
    let const.i_qf_ma = v(i_qf)[last]
    let const.vout_v = v(OUT)[last]
  end
end

.endc

.control
set wake_cases = ( short unbounded dark_to_lit lit_to_dark pulse )
.endc

.include wake_cases.inc

.control
setplot const
let failed = abs(vce_max) ge 1e98
foreach name i_q1_ma i_qa_ma i_qb_ma i_qf_ma vout_v i_q1_lit_ma i_qa_lit_ma i_qb_lit_ma i_qf_lit_ma vout_lit_v
  let failed = failed + (abs($name) ge 1e98)
end
if headroom_count gt 0
  let failed = failed + (abs(headroom_min) ge 1e98)
end
if failed
  echo "op bench: a measurement failed, no figures printed"
  quit 1
end

let vce_max_v = vce_max
print vce_max_v
* No bias device listed means no headroom figure, so its row fails as not measured.
if headroom_count gt 0
  let bias_headroom_mv = headroom_min * 1e3
  print bias_headroom_mv
else
  echo "op bench: no bias device is listed, bias_headroom_mv not printed"
end
print i_q1_ma i_qa_ma i_qb_ma i_qf_ma vout_v
print i_q1_lit_ma i_qa_lit_ma i_qb_lit_ma i_qf_lit_ma vout_lit_v
.endc
.end
