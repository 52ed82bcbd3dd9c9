satdet: VSAT margin, flag cases and comparator hysteresis
* ============================================================================
* satdet.sp  saturation detector with both amplifiers and detectors
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_amp.spice
.include ../ip/as_pd.spice
.include ../ip/as_satdet.spice

.param nu_s=500 nu_i=102

VDDA  vdda 0 pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XBIAS vbn_gm vbn  vbp  vbin vpdb vdda 0 as_bias

* ----------------------------------------------------------------------------
* Carrier at 5 MHz, interferer at 20 MHz, 1 kOhm differential sources
* ----------------------------------------------------------------------------
* The carrier path drives Amp_S directly, since the filter passes 5 MHz at
* about unity gain and removes the interferer.
VCM   cm    0    0.9
VCSP  csp   cm   sin(0 0.02 5e6)
VCSN  csn   cm   sin(0 -0.02 5e6)
RCSP  csp   sinp 500
RCSN  csn   sinn 500
VCIP  cip   cm   sin(0 0.02 5e6)
VCIN  cin   cm   sin(0 -0.02 5e6)
VIIP  iip   cip  sin(0 0.06325 20e6)
VIIN  iin   cin  sin(0 -0.06325 20e6)
RIIP  iip   iinp 500
RIIN  iin   iinn 500

XS    sinp sinn cm cm sop son 0 0 0 vbn vbin vpdb vdda 0 as_amp nu={nu_s}
XI    iinp iinn cm cm iop ion 0 0 0 vbn vbin vpdb vdda 0 as_amp nu={nu_i}
XPDS  sop son holds vbn vdda 0 as_pd
XPDI  iop ion holdi vbn vdda 0 as_pd
VPSD  vpdb  vpsd 0
XSD   holds holdi sats sati idle vbn_gm vbn vbp vbin vpsd vdda 0 as_satdet

* ----------------------------------------------------------------------------
* Reference detectors: 5 MHz sines of 250, 354 and 500 mV a side
* ----------------------------------------------------------------------------
VRAP  rap   vpdb sin(0 0.25 5e6)
VRAN  ran   vpdb sin(0 -0.25 5e6)
VRBP  rbp   vpdb sin(0 0.354 5e6)
VRBN  rbn   vpdb sin(0 -0.354 5e6)
VRCP  rcp   vpdb sin(0 0.5 5e6)
VRCN  rcn   vpdb sin(0 -0.5 5e6)
RRAP  rap   rapg 1k
RRAN  ran   rang 1k
RRBP  rbp   rbpg 1k
RRBN  rbn   rbng 1k
RRCP  rcp   rcpg 1k
RRCN  rcn   rcng 1k
XPDA  rapg rang holda vbn vdda 0 as_pd
XPDB  rbpg rbng holdb vbn vdda 0 as_pd
XPDC  rcpg rcng holdc vbn vdda 0 as_pd

* rest level of a detector, both gates at VPDB
XPD0  vpdb vpdb hold0 vbn vdda 0 as_pd

* ----------------------------------------------------------------------------
* Hysteresis: a slow sine around VSAT on a second detector
* ----------------------------------------------------------------------------
* It has its own bias block so that its edges do not reach the main instance.
VH    hh    0    sin(0.5 0.06 1e5 2e-6 0 -90)
XBH   vbnh_gm vbnh vbph vbinh vpdh vdda 0 as_bias
XSH   hh    0    sath satn idleh vbnh_gm vbnh vbph vbinh vpdh vdda 0 as_satdet

* buffer input load on every flag
CLS   sats  0    2.5f
CLI   sati  0    2.5f
CLH   sath  0    2.5f
CLL   idle  0    2.5f

.save v(vdda) v(holds) v(holdi) v(holda) v(holdb) v(holdc) v(hold0) v(sats) v(sati) v(sath) v(idle) v(hh) v(xsd.vsat) v(xsh.vsat) v(xsd.vmin) i(vpsd)

.control
* case high: 40 mV carrier, C-I = -10 dB
tran 0.5n 12u 0
let vsh = v(vdda)[length(v(vdda))-1]/2
meas tran hs_min min v(sats) from=9u to=12u
meas tran hi_min min v(sati) from=9u to=12u
meas tran hs_hold avg v(holds) from=11u to=12u
meas tran hi_hold avg v(holdi) from=11u to=12u
meas tran vsat_avg avg v(xsd.vsat) from=11u to=12u
meas tran vsath_avg avg v(xsh.vsat) from=11u to=12u
meas tran ha avg v(holda) from=11u to=12u
meas tran hb avg v(holdb) from=11u to=12u
meas tran hc avg v(holdc) from=11u to=12u
meas tran ivpdb avg i(vpsd) from=11u to=12u
meas tran vmin_avg avg v(xsd.vmin) from=11u to=12u
meas tran rest_avg avg v(hold0) from=11u to=12u
meas tran idle_max max v(idle) from=9u to=12u
let high_s = hs_min gt vsh
let high_i = hi_min gt vsh
let ok = (vsat_avg gt 0) & (vsath_avg gt 0) & (ha gt 0) & (hb gt ha) & (hc gt hb) & (rest_avg gt 0)
let busy = idle_max lt vsh
let vmin_shift = vmin_avg - rest_avg
set high = ( "$&high_s" "$&high_i" "$&hs_hold" "$&hi_hold" "$&vsat_avg" "$&ha" "$&hb" "$&hc" "$&ivpdb" "$&ok" "$&vmin_shift" "$&busy" )
* The second instance has its own mismatch draw, so the sine is centred on its own VSAT.
set vsat_op = "$&vsath_avg"
destroy

* case low: 20 mV carrier, C-I = -9 dB; hysteresis sine around VSAT
* The flags are judged late because the holds first droop from the start-up
* transient of the coupling capacitors, which takes until 9 us at ss_cold.
alter @vcsp[sin] = [ 0 0.01 5e6 ]
alter @vcsn[sin] = [ 0 -0.01 5e6 ]
alter @vcip[sin] = [ 0 0.01 5e6 ]
alter @vcin[sin] = [ 0 -0.01 5e6 ]
alter @viip[sin] = [ 0 0.02818 20e6 ]
alter @viin[sin] = [ 0 -0.02818 20e6 ]
alter @vh[sin] = [ $vsat_op 0.06 1e5 2e-6 0 -90 ]
tran 0.5n 14u 0
let vsh = v(vdda)[length(v(vdda))-1]/2
meas tran ls_max max v(sats) from=11u to=14u
meas tran li_max max v(sati) from=11u to=14u
meas tran ls_hold avg v(holds) from=13u to=14u
meas tran li_hold avg v(holdi) from=13u to=14u
meas tran t_up   when v(sath)=vsh rise=last from=2u to=7u
meas tran t_down when v(sath)=vsh fall=last from=7u to=12u
let ok = (t_up gt 0) & (t_down gt 0)
if ok gt 0
  set time_up = "$&t_up"
  set time_down = "$&t_down"
  meas tran v_up   find v(hh) at=$time_up
  meas tran v_down find v(hh) at=$time_down
  let hys = v_up - v_down
else
  let hys = 0
end
let low_ok = (ls_max lt vsh) & (li_max lt vsh)
set low = ( "$&low_ok" "$&ls_hold" "$&li_hold" "$&hys" "$&ok" )
destroy

* C-I = -15 dB with a 20 mV carrier: Amp_I must reach VSAT
alter @viip[sin] = [ 0 0.05623 20e6 ]
alter @viin[sin] = [ 0 -0.05623 20e6 ]
tran 0.5n 12u 0
meas tran mi_hold avg v(holdi) from=11u to=12u
meas tran mi_min min v(sati) from=10u to=12u
let vsh = v(vdda)[length(v(vdda))-1]/2

if ( $high[10] gt 0 ) & ( $low[5] gt 0 ) & ( mi_hold gt 0 )
  * amplitude read off the reference detectors, log-linear between points
  let vs = $high[5]
  let la = 20*log10(0.25)
  let lb = 20*log10(0.354)
  let lc = 20*log10(0.5)
  if vs lt $high[7]
    let lv = la + (lb - la)*(vs - $high[6])/($high[7] - $high[6])
  else
    let lv = lb + (lc - lb)*(vs - $high[7])/($high[8] - $high[7])
  end
  let vsat_mv         = 1e3*vs
  let vsat_amp_mv     = 1e3*10^(lv/20)
  let vsat_margin_db  = lv - la
  let sat_case_high   = $high[1]
  let sat_i_case_high = $high[2]
  let sat_case_low    = $low[1]
  let sat_hys_mv      = 1e3*$low[4]
  let vsat_below_m15_mv = 1e3*(mi_hold - vs)
  let sat_i_at_m15    = mi_min gt vsh
  let hold_s_high_mv  = 1e3*$high[3]
  let hold_i_high_mv  = 1e3*$high[4]
  let hold_s_low_mv   = 1e3*$low[2]
  let hold_i_low_mv   = 1e3*$low[3]
  let i_vpdb_ua       = 1e6*$high[9]
  let vmin_above_rest_mv = 1e3*$high[11]
  let idle_low_at_40mv   = $high[12]
  print vsat_mv vsat_amp_mv vsat_margin_db vsat_below_m15_mv sat_i_at_m15
  print sat_case_high sat_i_case_high sat_case_low sat_hys_mv
  print hold_s_high_mv hold_i_high_mv hold_s_low_mv hold_i_low_mv i_vpdb_ua
  print vmin_above_rest_mv idle_low_at_40mv
else
  echo "satdet: a measurement failed"
end
.endc
.end
