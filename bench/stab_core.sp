* stab_core.sp  phase margin of the bias loops and the preamplifier common-mode loop
.include ../ip/as_bias.spice
.include ../ip/as_preamp.spice
.include ../ip/as_schmitt.spice

* ============================================================================
* Bias core with both loops cut, preamplifier with its common-mode loop cut
* ============================================================================
* Each cut has a series voltage probe (driver side a, loop input b) and a
* current probe into the driver side. Tian's method needs one run with each.
.param vgm=0 igm=0 vsw=0 isw=0 vcm=0 icm=0
VDDA vdda 0 {vdd}
XBIAS vbn_gm vbn_sw vbp_sw vbin vpdb gm_b sw_a sw_b vdda 0 as_bias_core
VPGM gm_b vbn_gm DC 0 AC {vgm}
IPGM 0    vbn_gm DC 0 AC {igm}
VPSW sw_b sw_a   DC 0 AC {vsw}
IPSW 0    sw_a   DC 0 AC {isw}

* gate loads of the consumers, estimated
CLGM vbn_gm 0 2p
CLSW vbn_sw 0 1p
CLBP vbp_sw 0 1p

* preamplifier at a quiescent hold level, Schmitt trigger on its output
VHOLD hold 0 0.3
XPRE hold hold pre_p pre_n cm_a cm_b vbn_sw vbp_sw vdda 0 as_preamp_core
VPCM cm_b cm_a DC 0 AC {vcm}
IPCM 0    cm_a DC 0 AC {icm}
XSMT pre_n cmp vdda 0 as_schmitt

.control
* voltage probe runs
alterparam vgm=1
reset
ac dec 20 1k 1G
alterparam vgm=0
alterparam vsw=1
reset
ac dec 20 1k 1G
alterparam vsw=0
alterparam vcm=1
reset
ac dec 20 1k 1G
alterparam vcm=0

* current probe runs
alterparam igm=1
reset
ac dec 20 1k 1G
alterparam igm=0
alterparam isw=1
reset
ac dec 20 1k 1G
alterparam isw=0
alterparam icm=1
reset
ac dec 20 1k 1G

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(a)/v(b), Ti = i(a)/i(b)
let tv_gm = -ac1.v(vbn_gm)/ac1.v(gm_b)
let ib_gm = -ac4.i(vpgm)
let ti_gm = (1 - ib_gm)/ib_gm
let t_gm  = (tv_gm*ti_gm - 1)/(tv_gm + ti_gm + 2)
let tv_sw = -ac2.v(sw_a)/ac2.v(sw_b)
let ib_sw = -ac5.i(vpsw)
let ti_sw = (1 - ib_sw)/ib_sw
let t_sw  = (tv_sw*ti_sw - 1)/(tv_sw + ti_sw + 2)
let tv_cm = -ac3.v(cm_a)/ac3.v(cm_b)
let ib_cm = -ac6.i(vpcm)
let ti_cm = (1 - ib_cm)/ib_cm
let t_cm  = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

setplot ac6
let freq = real(frequency)
let mag_gm = db(t_gm)
let mag_sw = db(t_sw)
let mag_cm = db(t_cm)
let ph_gm = 180*cph(t_gm)/pi
let ph_sw = 180*cph(t_sw)/pi
let ph_cm = 180*cph(t_cm)/pi

* The beta multiplier is a positive loop held below unity gain, so it has a
* gain margin (its peak loop gain) instead of a crossover.
let f_sw = -1
let f_cm = -1
meas ac f_sw when mag_sw=0 fall=1
meas ac f_cm when mag_cm=0 fall=1
if f_sw < 0 or f_cm < 0
  echo "stab_core failed: a loop gain never crosses 0 dB"
  quit
end
meas ac peak_gm max mag_gm
meas ac p_sw find ph_sw at=f_sw
meas ac p_cm find ph_cm at=f_cm
meas ac dc_gm find mag_gm at=1k
meas ac dc_sw find mag_sw at=1k
meas ac dc_cm find mag_cm at=1k

let pm_sw_deg = 180 + p_sw
let pm_cm_deg = 180 + p_cm
let pm_core_deg = pm_sw_deg
if pm_cm_deg < pm_core_deg
  let pm_core_deg = pm_cm_deg
end
let gm_peak_db = peak_gm
let ugf_sw_mhz = f_sw/1e6
let ugf_cm_mhz = f_cm/1e6
print dc_sw dc_cm ugf_sw_mhz ugf_cm_mhz gm_peak_db
print pm_sw_deg pm_cm_deg pm_core_deg
.endc
.end
