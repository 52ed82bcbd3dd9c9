amp_ac: Amp_S and Amp_I small-signal gain, bandwidth, gain step, HYS step and test path
* ============================================================================
* amp_ac.sp  small-signal gain and bandwidth of both amplifiers
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_amp.spice
.include ../ip/as_pd.spice

.param nu_s=500 nu_i=102

VDDA  vdda 0 {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XBIAS vbn_gm vbn  vbp_sw vbin vpdb vdda 0 as_bias

* ----------------------------------------------------------------------------
* Sources, 1 kOhm differential at 0.9 V common mode
* ----------------------------------------------------------------------------
VCM   cm    0    0.9
VSP   sp    cm   dc 0 ac 0.5
VSN   sn    cm   dc 0 ac 0.5 180
RSP   sp    inp  500
RSN   sn    inn  500
VTP   tp    cm   dc 0 ac 0
VTN   tn    cm   dc 0 ac 0
RTP   tp    tinp 500
RTN   tn    tinn 500

VHYS  hys   0    0
VTSEL tsel  0    0
VGAIN gain  0    0

* ----------------------------------------------------------------------------
* Amplifiers, each loading one peak detector
* ----------------------------------------------------------------------------
XS    inp inn cm   cm   sop son 0    0   gain vbn vbin vpdb vdda 0 as_amp nu={nu_s}
XPDS  sop son holds vbn vdda 0 as_pd
XI    inp inn tinp tinn iop ion tsel hys gain vbn vbin vpdb vdda 0 as_amp nu={nu_i}
XPDI  iop ion holdi vbn vdda 0 as_pd

.save v(sop) v(son) v(iop) v(ion) v(vdda)

.control
op
let vd = v(vdda)
set supply = "$&vd"

* base case
ac dec 40 10k 3g
let gs = db(v(sop) - v(son))
let gi = db(v(iop) - v(ion))
meas ac gs5  find gs at=5e6
meas ac gs20 find gs at=20e6
meas ac gi5  find gi at=5e6
meas ac gi20 find gi at=20e6
meas ac gs2  find gs at=2e6
meas ac gi2  find gi at=2e6
let lim_s = gs2 - 3
let lim_i = gi2 - 3
meas ac fs  when gs=lim_s fall=1 from=2e6
meas ac fi  when gi=lim_i fall=1 from=2e6
meas ac fls when gs=lim_s rise=1 to=2e6
meas ac fli when gi=lim_i rise=1 to=2e6
let ok = (gs5 gt -100) & (gi20 gt -100) & (fs gt 0) & (fi gt 0) & (fls gt 0) & (fli gt 0)
let bws = fs/1e6
let bwi = fi/1e6
let hps = fls/1e3
let hpi = fli/1e3
set base = ( "$&gs5" "$&gs20" "$&gi5" "$&gi20" "$&bws" "$&bwi" "$&hps" "$&hpi" "$&ok" )

* HYS high
alter vhys dc = $supply
ac dec 40 10k 3g
let gi = db(v(iop) - v(ion))
meas ac gih20 find gi at=20e6
let ok = gih20 gt -100
set hys = ( "$&gih20" "$&ok" )
alter vhys dc = 0

* GAIN high
alter vgain dc = $supply
ac dec 40 10k 3g
let gs = db(v(sop) - v(son))
let gi = db(v(iop) - v(ion))
meas ac ghs5  find gs at=5e6
meas ac ghi20 find gi at=20e6
meas ac ghs2  find gs at=2e6
meas ac ghi2  find gi at=2e6
let lim_s = ghs2 - 3
let lim_i = ghi2 - 3
meas ac fhs when gs=lim_s fall=1 from=2e6
meas ac fhi when gi=lim_i fall=1 from=2e6
let ok = (ghs5 gt -100) & (ghi20 gt -100) & (fhs gt 0) & (fhi gt 0)
let bwhs = fhs/1e6
let bwhi = fhi/1e6
set high = ( "$&ghs5" "$&ghi20" "$&bwhs" "$&bwhi" "$&ok" )

* GAIN and HYS high
alter vhys dc = $supply
ac dec 40 10k 3g
let gi = db(v(iop) - v(ion))
meas ac ghh20 find gi at=20e6
let ok = ghh20 gt -100
set hyshigh = ( "$&ghh20" "$&ok" )
alter vhys dc = 0

* test path, in both gains
alter vtsel dc = $supply
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 10k 3g
let gi = db(v(iop) - v(ion))
meas ac gth20 find gi at=20e6
let ok = gth20 gt -100
set testhigh = ( "$&gth20" "$&ok" )
alter vgain dc = 0
ac dec 40 10k 3g
let gi = db(v(iop) - v(ion))
meas ac git20 find gi at=20e6
let ok = git20 gt -100

if ( $base[9] gt 0 ) & ( $hys[2] gt 0 ) & ( $high[5] gt 0 ) & ( $hyshigh[2] gt 0 ) & ( $testhigh[2] gt 0 ) & ( ok gt 0 )
  let amp_s_gain_db     = $base[1]
  let amp_s_gain_20m_db = $base[2]
  let amp_i_gain_5m_db  = $base[3]
  let amp_i_gain_db     = $base[4]
  let amp_s_bw_mhz      = $base[5]
  let amp_i_bw_mhz      = $base[6]
  let amp_s_hp_khz      = $base[7]
  let amp_i_hp_khz      = $base[8]
  let amp_i_hys_step_db = $hys[1] - $base[4]
  let amp_i_test_gain_db = git20
  let test_path_error_db = git20 - $base[4]
  let amp_s_gain_step_db = $high[1] - $base[1]
  let amp_i_gain_step_db = $high[2] - $base[4]
  let amp_s_bw_high_mhz  = $high[3]
  let amp_i_bw_high_mhz  = $high[4]
  let amp_i_hys_step_high_db  = $hyshigh[1] - $high[2]
  let test_path_error_high_db = $testhigh[1] - $high[2]
  print amp_s_gain_db amp_i_gain_db amp_s_gain_20m_db amp_i_gain_5m_db
  print amp_i_hys_step_db amp_i_test_gain_db test_path_error_db
  print amp_s_bw_mhz amp_i_bw_mhz amp_s_hp_khz amp_i_hp_khz
  print amp_s_gain_step_db amp_i_gain_step_db amp_i_hys_step_high_db test_path_error_high_db
  print amp_s_bw_high_mhz amp_i_bw_high_mhz
else
  echo "amp_ac: a measurement failed"
end
.endc
.end
