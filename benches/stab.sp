Chapip stab bench: loop gain of every negative-feedback loop in the bias, Tian probe
.include harness.sp
.include ../cells/chapip.sp

.param pwdn_rise=1 pwdn_fall=2
Ipd 0 pd DC 0
xload OUT 0 la_load

* The harness's own chip is held in power-down. The loops are broken in a copy of the top
* level below, which follows cells/chapip.sp with the bias split into its blocks
* (tests/test_figures.py checks that it does).
.subckt stab_top IN OUT PWDN VCC VSS vccr vccr_fb sense sense_in

XCTRL PWDN en ens enf p1 pds enl enlb VCC VSS bias_ctrl
XCORE pds ens pg pg2 nb VCC VSS bias_core
XVB1 pds enl enlb pg2 vb1 VCC VSS bias_vb1
XREG pds enl enlb pg2 nb sense_in vccr vccr_fb VCC VSS bias_reg
XHDR enf p1 pds x2 vccs vccf VCC VSS bias_header

XLT lt vb1 VSS coil L=0.0456n
XLIN IN b1 VSS coil L=0.0537n
Xcore IN b1 lt x1 lc1 ba lba x2 lca VSS core
XLD1_1 lc1 vccr VSS coil L=0.0738n
XLS1_1 x1 ba VSS coil L=0.2126n
XLD2_1 lba vccr VSS coil L=0.8232n
XLD1_2 lca vccr VSS coil L=0.0936n
XLS1_2 x2 bb VSS coil L=1.295n
XLD2_2 lbb vccr VSS coil L=0.1269n
Xgb bb lbb x3 lcb sense VSS gain_stage lrd2=1.42u wrd2=3u lrd1=1.327u wrd1=3.2u wre=16.5u
Cw_bb bb VSS 3f
Cw_x3 x3 VSS 4f
XLD1_3 lcb vccs VSS coil L=0.4593n
XLS1_3 x3 bf VSS coil L=1.643n
XLD2_3 lbf vccs VSS coil L=0.4574n
Xef bf lbf OUT vccf VSS out_ef
XCD1 VCC VSS cap_cmim w=90u l=90u
XCD2 VCC VSS cap_cmim w=90u l=90u
XCD3 VCC VSS cap_cmim w=90u l=90u
XCD4 VCC VSS cap_cmim w=90u l=90u
.ends stab_top

* own supply feed, photodiode model and load, as in the harness
Rfeed_s vdd_source feed_s 0.5
Lfeed_s feed_s vcc_s 0.2n
Cpd_s pd_s 0 80f
Rpd_s pd_s 0 1meg
Rsource_s pd_s in_s 20
xload_s out_s 0 la_load
Vpwdn_s pwdn_s_drive 0 0
Rpwdn_s pwdn_s_drive pwdn_s 1k
xstab in_s out_s pwdn_s vcc_s 0 vccr vccr_fb sense sense_in stab_top
.nodeset v(xstab.xcore.x9.t)=0 v(xstab.xcore.x10.t)=0 v(xstab.xcore.x11.t)=0 v(xstab.xcore.x12.t)=0 v(xstab.xcore.x13.t)=0 v(xstab.xcore.x14.t)=0 v(xstab.xcore.x15.t)=0 v(xstab.xcore.x16.t)=0 v(xstab.xcore.x17.t)=0 v(xstab.xcore.x18.t)=0 v(xstab.xcore.x19.t)=0 v(xstab.xcore.x20.t)=0

* probes: a 0 V source from the driven node to the loop input, and a current into the driven node
Vp_reg vccr vccr_fb DC 0 AC 0
Ip_reg 0 vccr DC 0 AC 0
Vp_trim sense sense_in DC 0 AC 0
Ip_trim 0 sense DC 0 AC 0

.control
set num_threads=1
* rshunt because the operating point of this two-chip deck came out as NaN at tt without it
* (and failed at ss_cold with gmin raised instead); 1 pA per volt moves no figure here.
option rshunt=1e12
save vccr sense i(vp_reg) i(vp_trim)

* harness chip in power-down, so the operating point holds one live chip
let vdd_now = @vsupply[dc]
set vdd_value = "$&vdd_now"
alter @vpwdn[pwl] = [ 0 $vdd_value 1 $vdd_value ]

* loops in order: VCCR fast, VCCR trim
set loops = ( reg trim )
set nodes = ( vccr sense )
let failed = 0
let k = 1
repeat 2
  set loop = $loops[$&k]
  set node = $nodes[$&k]

  alter vp_$loop acmag = 1
  ac dec 20 10 100g
  let vx_v = v($node)
  let ix_v = i(vp_$loop)
  set voltage_plot = $curplot
  alter vp_$loop acmag = 0
  alter ip_$loop acmag = 1
  ac dec 20 10 100g
  let vx_i = v($node)
  let ix_i = i(vp_$loop)
  alter ip_$loop acmag = 0

  * Tian's loop gain, positive at low frequency for negative feedback
  let vx_v = {$voltage_plot}.vx_v
  let ix_v = {$voltage_plot}.ix_v
  let loopgain = -1/(1 - 1/(2*(ix_v*vx_i - vx_v*ix_i) + vx_v + ix_i))
  let loopgain_db = db(loopgain)
  let loopgain_deg = cph(loopgain)*180/pi
  if loopgain_deg[0] gt 90
    let loopgain_deg = loopgain_deg - 360
  end
  let last = length(loopgain_db) - 1

  * crossover and phase margin, both falling crossings checked
  let f_first = -1
  let f_last = -1
  meas ac f_first when loopgain_db=0 fall=1
  meas ac f_last when loopgain_db=0 fall=last
  let pm_first = 1e99
  let pm_last = 1e99
  if f_first gt 0
    meas ac pm_first find loopgain_deg at=f_first
    meas ac pm_last find loopgain_deg at=f_last
  end
  if (f_first le 0) | (abs(pm_first) ge 1e98) | (abs(pm_last) ge 1e98)
    echo "stab bench: loop $loop has no 0 dB crossing or no phase there"
    let failed = failed + 1
  else
    * cph can leave the phase a turn high, so bring both into (-270, 90]
    if pm_first gt 90
      let pm_first = pm_first - 360
    end
    if pm_last gt 90
      let pm_last = pm_last - 360
    end
    let pm_deg = 180 + pm_first
    if pm_last lt pm_first
      let pm_deg = 180 + pm_last
    end
    print pm_deg
  end

  * gain margin at -180 degrees, or the attenuation at 100 GHz where the phase never gets there
  let f_180 = -1
  if vecmin(loopgain_deg) le -180
    meas ac f_180 when loopgain_deg=-180 fall=1
  end
  let gm_db = 1e99
  if f_180 gt 0
    let gain_180 = 1e99
    meas ac gain_180 find loopgain_db at=f_180
    let gm_db = -gain_180
  else
    let gm_db = -loopgain_db[last]
  end
  if abs(gm_db) ge 1e98
    echo "stab bench: loop $loop gain margin not measured"
    let failed = failed + 1
  else
    print gm_db
  end
  echo "loop $loop"
  let k = k + 1
end

if failed gt 0
  echo "stab bench: $&failed loop measurements failed"
  quit 1
end
.endc
.end
