amp_offset: resting differential across the load strings of Amp_S and Amp_I
* ============================================================================
* amp_offset.sp  resting load-string differential of both amplifiers
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_amp.spice
.include ../ip/as_pd.spice

.param nu_s=500 nu_i=102

* ----------------------------------------------------------------------------
* Supply ramp and bias
* ----------------------------------------------------------------------------
VDDA  vdda 0 PWL(0 0 1u {vdd})
XBIAS vbn_gm vbn vbp_sw vbin vpdb vdda 0 as_bias

* ----------------------------------------------------------------------------
* Amplifiers from a 1 kOhm source at 0.9 V, each loading its detector
* ----------------------------------------------------------------------------
VCM   cm   0 0.9
VGAIN gain 0 0
RSP   cm   inp 500
RSN   cm   inn 500
RTP   cm   tinp 500
RTN   cm   tinn 500
XS    inp inn cm   cm   sop son 0 0 gain vbn vbin vpdb vdda 0 as_amp nu={nu_s}
XPDS  sop son holds vbn vdda 0 as_pd
XI    inp inn tinp tinn iop ion 0 0 gain vbn vbin vpdb vdda 0 as_amp nu={nu_i}
XPDI  iop ion holdi vbn vdda 0 as_pd

.save v(xs.xcore.xop) v(xs.xcore.xon) v(xi.xcore.xop) v(xi.xcore.xon)
.control
tran 20n 30u 0 100n

* resting differential, mean of the last 2 us
let ds = v(xs.xcore.xop) - v(xs.xcore.xon)
let di = v(xi.xcore.xop) - v(xi.xcore.xon)
let os = 99
let oi = 99
meas tran os avg ds from=28u to=30u
meas tran oi avg di from=28u to=30u
if abs(os) > 9 or abs(oi) > 9
  echo "amp_offset failed: a differential was not measured"
  quit
end

let amp_offset_s_mv = 1e3*os
let amp_offset_i_mv = 1e3*oi
print amp_offset_s_mv amp_offset_i_mv
.endc
.end
