stab_lpf: CMFB phase margin of each as_lpf3 ladder node, Tian probe
* ============================================================================
* stab_lpf.sp  CMFB phase margin of the as_lpf3 ladder nodes
* ============================================================================
.include ../ip/as_bias.spice
.include ../ip/as_gm.spice
.include ../ip/as_lpf3.spice

* ============================================================================
* supply and bias
* ============================================================================
VDDA  vdda  0     {vdd}
* one bias block for each ladder, so the three probes do not couple through
* the shared bias lines
XBA   vbna  vbswa  vbpa   vbina vpdba vdda 0  as_bias
XBB   vbnb  vbswb  vbpb   vbinb vpdbb vdda 0  as_bias
XBC   vbnc  vbswc  vbpc   vbinc vpdbc vdda 0  as_bias

* ============================================================================
* three ladders, each opened at one node
* ============================================================================
* Node k of ladder k has its CMFB sense pins driven through the probe. The
* probe injects in common mode: equal voltage in series on both sides, then
* equal current into both sense pins.
VS    src   0     0.9

.subckt ladder_load OUTP OUTN VBIN
XCLP  OUTP  GLP   sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XCLN  OUTN  GLN   sky130_fd_pr__cap_mim_m3_1  W=22.4  L=22.4
XRLP  GLP   VBIN  0     sky130_fd_pr__res_high_po_0p35  l=215
XRLN  GLN   VBIN  0     sky130_fd_pr__res_high_po_0p35  l=215
VLS   LS    0     0.3
XMLP  LS    GLP   LS    0     sky130_fd_pr__nfet_01v8  W=20  L=0.5  nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58
XMLN  LS    GLN   LS    0     sky130_fd_pr__nfet_01v8  W=20  L=0.5  nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ladder_load

* node 1 open
RA1   src   a1p   500
RA2   src   a1n   500
XLA   a1p a1n src src n1p n1n xap xan oap oan s1p s1n xap xan oap oan
+     tsel vbna vbina vdda 0  as_lpf3_ladder
XLLA  oap oan vbina ladder_load
VP1P  s1p   n1p   dc 0  ac 1
VP1N  s1n   n1n   dc 0  ac 1
IP1P  0     s1p   dc 0  ac 0
IP1N  0     s1n   dc 0  ac 0

* inductor node open
RB1   src   b1p   500
RB2   src   b1n   500
XLB   b1p b1n src src b1np b1nn bxp bxn obp obn b1np b1nn sxp sxn obp obn
+     tsel vbnb vbinb vdda 0  as_lpf3_ladder
XLLB  obp obn vbinb ladder_load
VPXP  sxp   bxp   dc 0  ac 1
VPXN  sxn   bxn   dc 0  ac 1
IPXP  0     sxp   dc 0  ac 0
IPXN  0     sxn   dc 0  ac 0

* output node open
RC1   src   c1p   500
RC2   src   c1n   500
XLC   c1p c1n src src c1np c1nn cxp cxn ocp ocn c1np c1nn cxp cxn s3p s3n
+     tsel vbnc vbinc vdda 0  as_lpf3_ladder
XLLC  ocp ocn vbinc ladder_load
VP3P  s3p   ocp   dc 0  ac 1
VP3N  s3n   ocn   dc 0  ac 1
IP3P  0     s3p   dc 0  ac 0
IP3N  0     s3n   dc 0  ac 0

.control
save v(s1p) v(s1n) v(sxp) v(sxn) v(s3p) v(s3n) i(vp1p) i(vp1n) i(vpxp) i(vpxn) i(vp3p) i(vp3n) v(vbna)
op
print v(vbna)

* voltage injection
ac dec 50 10k 10g

* current injection
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @vpxp[acmag] = 0
alter @vpxn[acmag] = 0
alter @vp3p[acmag] = 0
alter @vp3n[acmag] = 0
alter @ip1p[acmag] = 1
alter @ip1n[acmag] = 1
alter @ipxp[acmag] = 1
alter @ipxn[acmag] = 1
alter @ip3p[acmag] = 1
alter @ip3n[acmag] = 1
ac dec 50 10k 10g

* loop gain of each node, positive for negative feedback
let v1a = (ac1.v(s1p) + ac1.v(s1n))/2
let i1a = (ac1.i(vp1p) + ac1.i(vp1n))/2
let v1b = (ac2.v(s1p) + ac2.v(s1n))/2
let i1b = (ac2.i(vp1p) + ac2.i(vp1n))/2
let t1 = -1/(1 - 1/(2*(i1a*v1b - v1a*i1b) + v1a + i1b))
let vxa = (ac1.v(sxp) + ac1.v(sxn))/2
let ixa = (ac1.i(vpxp) + ac1.i(vpxn))/2
let vxb = (ac2.v(sxp) + ac2.v(sxn))/2
let ixb = (ac2.i(vpxp) + ac2.i(vpxn))/2
let tx = -1/(1 - 1/(2*(ixa*vxb - vxa*ixb) + vxa + ixb))
let v3a = (ac1.v(s3p) + ac1.v(s3n))/2
let i3a = (ac1.i(vp3p) + ac1.i(vp3n))/2
let v3b = (ac2.v(s3p) + ac2.v(s3n))/2
let i3b = (ac2.i(vp3p) + ac2.i(vp3n))/2
let t3 = -1/(1 - 1/(2*(i3a*v3b - v3a*i3b) + v3a + i3b))

let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let txdb = db(tx)
let txph = 180/pi*cph(tx)
let t3db = db(t3)
let t3ph = 180/pi*cph(t3)
let f1 = -1
let fx = -1
let f3 = -1
let p1 = 1e12
let px = 1e12
let p3 = 1e12
meas ac f1 when t1db=0 fall=last
meas ac fx when txdb=0 fall=last
meas ac f3 when t3db=0 fall=last
if f1 > 0 & fx > 0 & f3 > 0
  meas ac p1 find t1ph at=f1
  meas ac px find txph at=fx
  meas ac p3 find t3ph at=f3
end
if f1 > 0 & fx > 0 & f3 > 0 & p1 < 1e9 & px < 1e9 & p3 < 1e9
  let pm_node1_deg = 180 + p1
  let pm_nodex_deg = 180 + px
  let pm_node3_deg = 180 + p3
  let pm_lpf_deg = pm_node1_deg
  if pm_nodex_deg < pm_lpf_deg
    let pm_lpf_deg = pm_nodex_deg
  end
  if pm_node3_deg < pm_lpf_deg
    let pm_lpf_deg = pm_node3_deg
  end
  let ugf_node1_mhz = f1/1e6
  let ugf_nodex_mhz = fx/1e6
  let ugf_node3_mhz = f3/1e6
  print ugf_node1_mhz ugf_nodex_mhz ugf_node3_mhz
  print pm_node1_deg pm_nodex_deg pm_node3_deg pm_lpf_deg
else
  echo "stab_lpf: a loop has no unity-gain crossing or phase"
end
.endc
.end
