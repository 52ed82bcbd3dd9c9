stab_amp: common-mode loop of Amp_S and Amp_I, Tian probe
* ============================================================================
* stab_amp.sp  CMFB phase margin of both amplifiers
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
* Each loop is opened between the load midpoint and the CMFB sense gate. The
* probe injects a series voltage in the first run and a current into the sense
* side in the second.
VCM   cm    0    0.9
RSP   cm    inp  500
RSN   cm    inn  500
XS    inp inn cm cm sop son 0 0 vbn_s vbins vpdb_s vdda 0 mid_s sen_s as_amp_core nu={nu_s}
XI    inp inn cm cm iop ion 0 0 vbn_i vbini vpdb_i vdda 0 mid_i sen_i as_amp_core nu={nu_i}
XPDS  sop son holds vbn_s vdda 0 as_pd
XPDI  iop ion holdi vbn_i vdda 0 as_pd

VPS   sen_s mid_s dc 0 ac 1
IPS   0     sen_s dc 0 ac 0
VPI   sen_i mid_i dc 0 ac 1
IPI   0     sen_i dc 0 ac 0

.control
save v(sen_s) v(sen_i) i(vps) i(vpi)

* voltage injection, then current injection
ac dec 40 10k 10g
alter @vps[acmag] = 0
alter @vpi[acmag] = 0
alter @ips[acmag] = 1
alter @ipi[acmag] = 1
ac dec 40 10k 10g

* loop gain, positive for negative feedback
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
if fs > 0 & fi > 0
  meas ac ps find ts_ph at=fs
  meas ac pi_ find ti_ph at=fi
  let pm_amp_s_deg = 180 + ps
  let pm_amp_i_deg = 180 + pi_
  let pm_amp_deg = pm_amp_s_deg
  if pm_amp_i_deg < pm_amp_deg
    let pm_amp_deg = pm_amp_i_deg
  end
  let dc_s_db = ts_db[0]
  let dc_i_db = ti_db[0]
  let ugf_s_mhz = fs/1e6
  let ugf_i_mhz = fi/1e6
  print dc_s_db dc_i_db ugf_s_mhz ugf_i_mhz
  print pm_amp_s_deg pm_amp_i_deg pm_amp_deg
else
  echo "stab_amp: a loop gain never crosses 0 dB"
end
.endc
.end
