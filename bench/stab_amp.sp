stab_amp: common-mode and offset loops of Amp_S and Amp_I, Tian probe
* ============================================================================
* stab_amp.sp  CMFB and offset-loop phase margins of both amplifiers
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_amp.spice
.include ../ip/as_pd.spice

.param nu_s=500 nu_i=102

VDDA  vdda  0    {vdd}
* one bias block for each amplifier, so the two probes do not couple through
* the shared bias lines
XBS   gms   vbn_s  vbps   vbins  vpdb_s vdda 0 as_bias
XBI   gmi   vbn_i  vbpi   vbini  vpdb_i vdda 0 as_bias

* ============================================================================
* amplifiers from a 1 kOhm source, each loaded by its detector
* ============================================================================
* Each common-mode loop is opened between the load midpoint and the CMFB sense
* gate, and each offset loop between its integrator node and the steering gate.
* A probe injects a series voltage in one run and a current into the gate side
* in the next; the other probes stay at zero, which closes their loops.
VCM   cm    0    0.9
VGAIN gain  0    0
RSP   cm    inp  500
RSN   cm    inn  500
XS    inp inn cm cm sop son 0 0 gain vbn_s vbins vpdb_s vdda 0 mid_s sen_s ofs_s ofg_s as_amp_core nu={nu_s}
XI    inp inn cm cm iop ion 0 0 gain vbn_i vbini vpdb_i vdda 0 mid_i sen_i ofs_i ofg_i as_amp_core nu={nu_i}
XPDS  sop son holds vbn_s vdda 0 as_pd
XPDI  iop ion holdi vbn_i vdda 0 as_pd

VPS   sen_s mid_s dc 0 ac 1
IPS   0     sen_s dc 0 ac 0
VPI   sen_i mid_i dc 0 ac 1
IPI   0     sen_i dc 0 ac 0
VOS   ofg_s ofs_s dc 0 ac 0
IOS   0     ofg_s dc 0 ac 0
VOI   ofg_i ofs_i dc 0 ac 0
IOI   0     ofg_i dc 0 ac 0

.control
save v(sen_s) v(sen_i) i(vps) i(vpi) v(ofg_s) v(ofg_i) i(vos) i(voi)

* common-mode loops: voltage injection, then current injection
ac dec 40 10k 10g
alter @vps[acmag] = 0
alter @vpi[acmag] = 0
alter @ips[acmag] = 1
alter @ipi[acmag] = 1
ac dec 40 10k 10g

* offset loops: the same two runs, from 10 Hz
alter @ips[acmag] = 0
alter @ipi[acmag] = 0
alter @vos[acmag] = 1
alter @voi[acmag] = 1
ac dec 40 10 1g
alter @vos[acmag] = 0
alter @voi[acmag] = 0
alter @ios[acmag] = 1
alter @ioi[acmag] = 1
ac dec 40 10 1g

* common-mode loop gains, positive for negative feedback
setplot ac2
let ts = -1/(1 - 1/(2*(ac1.i(vps)*ac2.v(sen_s) - ac1.v(sen_s)*ac2.i(vps)) + ac1.v(sen_s) + ac2.i(vps)))
let ti = -1/(1 - 1/(2*(ac1.i(vpi)*ac2.v(sen_i) - ac1.v(sen_i)*ac2.i(vpi)) + ac1.v(sen_i) + ac2.i(vpi)))
let ts_db = db(ts)
let ti_db = db(ti)
let ts_ph = 180/pi*cph(ts)
let ti_ph = 180/pi*cph(ti)
let fs = -1
let fi = -1
meas ac fs when ts_db=0 fall=last
meas ac fi when ti_db=0 fall=last

* offset loop gains
setplot ac4
let os = -1/(1 - 1/(2*(ac3.i(vos)*ac4.v(ofg_s) - ac3.v(ofg_s)*ac4.i(vos)) + ac3.v(ofg_s) + ac4.i(vos)))
let oi = -1/(1 - 1/(2*(ac3.i(voi)*ac4.v(ofg_i) - ac3.v(ofg_i)*ac4.i(voi)) + ac3.v(ofg_i) + ac4.i(voi)))
let os_db = db(os)
let oi_db = db(oi)
let os_ph = 180/pi*cph(os)
let oi_ph = 180/pi*cph(oi)
let fos = -1
let foi = -1
meas ac fos when os_db=0 fall=last
meas ac foi when oi_db=0 fall=last

if ac2.fs > 0 & ac2.fi > 0 & fos > 0 & foi > 0
  setplot ac2
  meas ac ps find ts_ph at=fs
  meas ac pi_ find ti_ph at=fi
  setplot ac4
  meas ac pos find os_ph at=fos
  meas ac poi find oi_ph at=foi
  let pm_amp_s_deg = 180 + ac2.ps
  let pm_amp_i_deg = 180 + ac2.pi_
  let pm_ofs_s_deg = 180 + pos
  let pm_ofs_i_deg = 180 + poi
  let dc_s_db = ac2.ts_db[0]
  let dc_i_db = ac2.ti_db[0]
  let ugf_s_mhz = ac2.fs/1e6
  let ugf_i_mhz = ac2.fi/1e6
  let dc_ofs_s_db = os_db[0]
  let dc_ofs_i_db = oi_db[0]
  let ugf_ofs_s_khz = fos/1e3
  let ugf_ofs_i_khz = foi/1e3
  let pm_amp_deg = pm_amp_s_deg
  if pm_amp_i_deg < pm_amp_deg
    let pm_amp_deg = pm_amp_i_deg
  end
  if pm_ofs_s_deg < pm_amp_deg
    let pm_amp_deg = pm_ofs_s_deg
  end
  if pm_ofs_i_deg < pm_amp_deg
    let pm_amp_deg = pm_ofs_i_deg
  end
  print dc_s_db dc_i_db ugf_s_mhz ugf_i_mhz
  print dc_ofs_s_db dc_ofs_i_db ugf_ofs_s_khz ugf_ofs_i_khz
  print pm_amp_s_deg pm_amp_i_deg pm_ofs_s_deg pm_ofs_i_deg pm_amp_deg
else
  echo "stab_amp: a loop gain never crosses 0 dB"
end
.endc
.end
