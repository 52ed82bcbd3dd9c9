ratio: gain ratio of the carrier path at 5 MHz over Amp_I at 20 MHz
* ============================================================================
* ratio.sp  gain ratio of the two paths, small signal
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_gm.spice
.include ../ip/as_lpf3.spice
.include ../ip/as_amp.spice
.include ../ip/as_pd.spice

.param nu_s=500 nu_i=102

VDDA  vdda  0    {vdd}
XBIAS vbn_gm vbn vbp_sw vbin vpdb vdda 0 as_bias

* ---- 1 kOhm differential source at 0.9 V; tester inputs idle -------------------
VCM   cm    0    0.9
VGAIN gain  0    0
VSP   sp    cm   dc 0 ac 0.5
VSN   sn    cm   dc 0 ac 0.5 180
RSP   sp    inp  500
RSN   sn    inn  500
RTP   cm    tinp 500
RTN   cm    tinn 500

* ---- carrier path: filter, Amp_S and its detector ----------------------------------
XLPF  inp inn tinp tinn fop fon 0 vbn_gm vbin vdda 0 as_lpf3
XS    fop fon vbin vbin sop son 0 0 gain vbn vbin vpdb vdda 0 as_amp nu={nu_s}
XPDS  sop son holds vbn vdda 0 as_pd

* ---- interference path: Amp_I and its detector -------------------------------------
XI    inp inn tinp tinn iop ion 0 0 gain vbn vbin vpdb vdda 0 as_amp nu={nu_i}
XPDI  iop ion holdi vbn vdda 0 as_pd

.save v(inp) v(inn) v(fop) v(fon) v(sop) v(son) v(iop) v(ion)

.control
ac lin 16 5e6 20e6

* the gains at each frequency, the input taken at the pins
let vin  = v(inp) - v(inn)
let glpf = db((v(fop) - v(fon)) / vin)
let gs   = db((v(sop) - v(son)) / (v(fop) - v(fon)))
let gi   = db((v(iop) - v(ion)) / vin)

* a failed measure leaves its sentinel
let lpf5 = 1e12
let s5   = 1e12
let i20  = 1e12
meas ac lpf5 find glpf at=5e6
meas ac s5   find gs   at=5e6
meas ac i20  find gi   at=20e6

if (lpf5 < 1e9) & (s5 < 1e9) & (i20 < 1e9)
  let lpf_gain_db   = lpf5
  let amp_s_gain_db = s5
  let amp_i_gain_db = i20
  let ratio_db      = lpf5 + s5 - i20
  print ratio_db lpf_gain_db amp_s_gain_db amp_i_gain_db
else
  echo "ratio: a measurement failed"
end
.endc
.end
