lpf_tran: as_lpf3 carrier compression by a 20 MHz interferer
* ============================================================================
* lpf_tran.sp  as_lpf3 carrier compression by the interferer
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_gm.spice
.include ../ip/as_lpf3.spice

* ============================================================================
* supply and bias
* ============================================================================
VDDA  vdda  0     PWL(0 0 1u {vdd})
VTSEL tsel  0     0
XBIAS vbn   vbn_sw vbp_sw vbin vpdb vdda 0  as_bias

* ============================================================================
* 1 kOhm differential source at 0.9 V, 20 mV carrier and 112 mV interferer
* ============================================================================
VCP   cp    0     SIN(0.9 10m 5meg 0 0 0)
VCN   cn    0     SIN(0.9 10m 5meg 0 0 180)
VIP   sp    cp    SIN(0 56m 20meg 0 0 0)
VIN   sn    cn    SIN(0 56m 20meg 0 0 180)
RSP   sp    inp   500
RSN   sn    inn   500
VTB   tb    0     0.9
RTP   tb    tinp  500
RTN   tb    tinn  500

* ============================================================================
* filter and Amp_S input load
* ============================================================================
XLPF  inp inn tinp tinn outp outn tsel vbn vbin vdda 0  as_lpf3

XCLP  outp  glp   sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XCLN  outn  gln   sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XRLP  glp   vbin  0     sky130_fd_pr__res_high_po_0p35  l=215
XRLN  gln   vbin  0     sky130_fd_pr__res_high_po_0p35  l=215
VLS   ls    0     0.3
XMLP  ls    glp   ls    0     sky130_fd_pr__nfet_01v8  W=20  L=0.5  nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLN  ls    gln   ls    0     sky130_fd_pr__nfet_01v8  W=20  L=0.5  nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58

* The window holds 10 carrier periods after 4 us, which covers the 0.6 us
* time constant of the input coupling several times over.
.control
save v(outp) v(outn) v(vbn)
let tstart = 4e-6
let tstop = 6e-6
let window = tstop - tstart
let fc = 5e6

* carrier with interferer
tran 1n 6u 0 1n
let vd = v(outp) - v(outn)
let vc = vd*cos(2*pi*fc*time)
let vs = vd*sin(2*pi*fc*time)
let ci = 0
let si = 0
meas tran ci integ vc from=4e-6 to=6e-6
meas tran si integ vs from=4e-6 to=6e-6
let both = 2/window*sqrt(ci^2 + si^2)

* carrier alone
alter @vip[sin] = [ 0 0 20meg 0 0 0 ]
alter @vin[sin] = [ 0 0 20meg 0 0 180 ]
tran 1n 6u 0 1n
let vd = v(outp) - v(outn)
let vc = vd*cos(2*pi*fc*time)
let vs = vd*sin(2*pi*fc*time)
let ca = 0
let sa = 0
let vbn_end = 0
meas tran ca integ vc from=4e-6 to=6e-6
meas tran sa integ vs from=4e-6 to=6e-6
meas tran vbn_end find v(vbn) at=5.9e-6
let alone = 2/window*sqrt(ca^2 + sa^2)

let both = tran1.both
if alone > 1e-4 & both > 1e-4 & vbn_end > 0.5
  let lpf_carrier_mv = alone*1e3
  let lpf_compress_db = 20*log10(alone/both)
  print lpf_carrier_mv lpf_compress_db
else
  echo "lpf_tran: carrier not found or bias off"
end
.endc
.end
