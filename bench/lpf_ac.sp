lpf_ac: as_lpf3 frequency response, signal and test inputs
* ============================================================================
* lpf_ac.sp  as_lpf3 response, signal and test inputs
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_gm.spice
.include ../ip/as_lpf3.spice

* ============================================================================
* supply and bias
* ============================================================================
VDDA  vdda  0     {vdd}
VIDD  vdda  vddf  0
VTSEL tsel  0     0
XBIAS vbn   vbn_sw vbp_sw vbin vpdb vdda 0  as_bias

* ============================================================================
* 1 kOhm differential sources at 0.9 V
* ============================================================================
VSP   sp    0     0.9   ac  0.5
VSN   sn    0     0.9   ac  0.5  180
RSP   sp    inp   500
RSN   sn    inn   500
VTP   tp    0     0.9   ac  0
VTN   tn    0     0.9   ac  0
RTP   tp    tinp  500
RTN   tn    tinn  500

* ============================================================================
* filter and Amp_S input load
* ============================================================================
XLPF  inp inn tinp tinn outp outn tsel vbn vbin vddf 0  as_lpf3

XCLP  outp  glp   sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XCLN  outn  gln   sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XRLP  glp   vbin  0     sky130_fd_pr__res_high_po_0p35  l=215
XRLN  gln   vbin  0     sky130_fd_pr__res_high_po_0p35  l=215
VLS   ls    0     0.3
XMLP  ls    glp   ls    0     sky130_fd_pr__nfet_01v8  W=20  L=0.5  nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLN  ls    gln   ls    0     sky130_fd_pr__nfet_01v8  W=20  L=0.5  nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
save v(outp) v(outn) v(vbn) v(vdda) i(vidd)
op
let lpf_idd_ua = i(vidd)*1e6
let vset = v(vdda)
set vddval = $&vset
let lpf_vbn = v(vbn)
let lpf_out_cm = (v(outp)+v(outn))/2
print lpf_idd_ua lpf_vbn lpf_out_cm

ac dec 400 100k 100meg
let gdb = db(v(outp)-v(outn))

* a failed measure leaves its sentinel
let g5 = 1e12
let g20 = 1e12
let gmax = 1e12
let gmin = 1e12
let fp = -1
let amax = 1e12
meas ac g5 find gdb at=5e6
meas ac g20 find gdb at=20e6
meas ac gmax max gdb from=1.5e6 to=6.5e6
meas ac gmin min gdb from=1.5e6 to=6.5e6
let thr = gmax - 0.5
meas ac fp when gdb=thr fall=last from=3e6 to=15e6
meas ac amax max gdb from=15.3e6 to=100e6
if g5 < 1e9 & g20 < 1e9 & gmax < 1e9 & gmin < 1e9 & fp > 0 & amax < 1e9
  let lpf_gain_5m_db = g5
  let lpf_gain_20m_db = g20
  let lpf_rejection_db = g5 - g20
  let lpf_ripple_db = gmax - gmin
  let lpf_fp_mhz = fp/1e6
  let lpf_stopband_db = gmax - amax
  print lpf_gain_5m_db lpf_gain_20m_db lpf_rejection_db lpf_ripple_db lpf_fp_mhz lpf_stopband_db
else
  echo "lpf_ac: a signal-path measure failed"
end

* test input with TSEL high
alter vtsel dc = $vddval
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 400 100k 100meg
let tdb = db(v(outp)-v(outn))
let t5 = 1e12
meas ac t5 find tdb at=5e6
if t5 < 1e9
  let lpf_test_gain_5m_db = t5
  print lpf_test_gain_5m_db
else
  echo "lpf_ac: test-path measure failed"
end
.endc
.end
