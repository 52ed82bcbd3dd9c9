amp_tran: Amp_I compression at the threshold and limited level at 20 MHz
* ============================================================================
* amp_tran.sp  Amp_I large-signal response at 20 MHz
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_amp.spice
.include ../ip/as_pd.spice

.param nu_i=102

VDDA  vdda 0 pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XBIAS vbn_gm vbn vbp_sw vbin vpdb vdda 0 as_bias

* ----------------------------------------------------------------------------
* 20 MHz source, 1 kOhm differential at 0.9 V common mode
* ----------------------------------------------------------------------------
VCM   cm    0    0.9
VGAIN gain  0    0
VSP   sp    cm   sin(0 0.00375 20e6)
VSN   sn    cm   sin(0 -0.00375 20e6)
RSP   sp    inp  500
RSN   sn    inn  500

XI    inp inn cm cm iop ion 0 0 gain vbn vbin vpdb vdda 0 as_amp nu={nu_i}
XPDI  iop ion holdi vbn vdda 0 as_pd

.save v(iop) v(ion)

.control
let amp = vector(3)
let amp[0] = 0.0075
let amp[1] = 0.075
let amp[2] = 0.3
let diff = vector(3)
let side = vector(3)
let found = vector(3)
let k = 0
while k lt 3
  let half = amp[k]/2
  alter @vsp[sin] = [ 0 $&half 20e6 ]
  alter @vsn[sin] = [ 0 -$&half 20e6 ]
  tran 0.25n 10u 9u
  let vd = v(iop) - v(ion)
  meas tran dmax max vd from=9.4u to=10u
  meas tran dmin min vd from=9.4u to=10u
  meas tran smax max v(iop) from=9.4u to=10u
  meas tran smin min v(iop) from=9.4u to=10u
  let found[k] = (dmax gt dmin) & (smax gt smin)
  let diff[k] = (dmax - dmin)/2
  let side[k] = (smax - smin)/2
  destroy
  let k = k + 1
end
if ( found[0] gt 0 ) & ( found[1] gt 0 ) & ( found[2] gt 0 )
  let amp_i_small_gain_db = db(diff[0]/amp[0])
  let amp_i_compress_db   = db((diff[1]/amp[1])/(diff[0]/amp[0]))
  let amp_i_thresh_side_mv = 1e3*side[1]
  let amp_i_limit_mv      = 1e3*side[2]
  print amp_i_small_gain_db amp_i_compress_db amp_i_thresh_side_mv amp_i_limit_mv
else
  echo "amp_tran: a measurement failed"
end
.endc
.end
