* ============================================================================
* as_pd.spice  full-wave source-follower peak detector
* ============================================================================
.subckt as_pd INP INN HOLD VBN_SW VDDA VSS

* followers, weak inversion at the bleed current
XMFP  VDDA    INP     HOLD    VSS sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMFN  VDDA    INN     HOLD    VSS sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bleed, eight unit devices in series
* The stack passes about one eighth of the 5 uA unit current, 0.6 uA, which
* keeps the ripple near 14 mV while the droop runs at about 140 mV/us.
XMB1  HOLD    VBN_SW  BLEED1  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB2  BLEED1  VBN_SW  BLEED2  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB3  BLEED2  VBN_SW  BLEED3  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB4  BLEED3  VBN_SW  BLEED4  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB5  BLEED4  VBN_SW  BLEED5  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB6  BLEED5  VBN_SW  BLEED6  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB7  BLEED6  VBN_SW  BLEED7  VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB8  BLEED7  VBN_SW  VSS     VSS sky130_fd_pr__nfet_01v8 W=2  L=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* hold capacitor, 4 pF in four units
XCH1  HOLD    VSS             sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCH2  HOLD    VSS             sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCH3  HOLD    VSS             sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCH4  HOLD    VSS             sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
.ends as_pd
