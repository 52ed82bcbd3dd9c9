* ============================================================================
* as_satdet.spice  saturation threshold and two hold comparators
* ============================================================================
* VSAT is the hold level of a replica follower whose gate sits a fraction of
* Amp_I's limited swing above VPDB, so the follower body effect is the same as in
* the detectors at that level. VMIN is made the same way a few millivolts above
* the rest level of HOLD_S.
.subckt as_satdet HOLD_S HOLD_I SAT_S SAT_I IDLE VBN_GM VBN_SW VBP_SW VBIN VPDB VDDA VSS

* ----------------------------------------------------------------------------
* Threshold VSAT
* ----------------------------------------------------------------------------
* bias filters; a comparator edge must not move VSAT through the shared gates
XRFP   VBP_SW VBPF   VSS  sky130_fd_pr__res_high_po_0p35 l=107
XCFP   VBPF   VDDA               sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XRFN   VBN_SW VBNF   VSS  sky130_fd_pr__res_high_po_0p35 l=107
XCFN   VBNF   VSS                sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XRFG   VBN_GM VBNG   VSS  sky130_fd_pr__res_high_po_0p35 l=107
XCFG   VBNG   VSS                sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* shift current: the switch unit less a quarter of the constant-gm unit
* Amp_I limits where its mirror gates leave their loops and one output is pulled
* down, so its limited swing is no steered current times R. Over the corners it
* falls 4 % from ss_cold to ff_hot, while the switch current times R rises 11 %
* and the constant-gm current times R doubles. The difference of the two
* follows the limit at the three corners.
XMSA   XG     VBPF   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMGA1  XG     VBNG   GA1    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMGA2  GA1    VBNG   GA2    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMGA3  GA2    VBNG   GA3    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMGA4  GA3    VBNG   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* 0.72 of the limited swing, tapped 7 mV above VPDB for VMIN
XRS    XG     XM     VSS  sky130_fd_pr__res_high_po_0p69 l=186
XRM    XM     VPDB   VSS  sky130_fd_pr__res_high_po_0p69 l=2.8

* The shift current is taken back out of VPDB by a copy of itself, so VPDB
* carries only the mismatch of the two copies.
XMSB   GRT    VBPF   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMGB1  GRT    VBNG   GB1    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMGB2  GB1    VBNG   GB2    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMGB3  GB2    VBNG   GB3    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMGB4  GB3    VBNG   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMRD   GRT    GRT    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMRM   VPDB   GRT    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCXG   XG     VSS                sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* replica detector, one follower driven and the other held off at VPDB
XRPD   XG     VPDB   VSAT   VBNF   VDDA   VSS    as_pd

* ----------------------------------------------------------------------------
* Floor VMIN
* ----------------------------------------------------------------------------
* Both followers sit at the tap, so VMIN is the rest level of HOLD_S plus the
* tap voltage at every corner.
XCXM   XM     VSS                sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRPM   XM     XM     VMIN   VBNF   VDDA   VSS    as_pd

* ----------------------------------------------------------------------------
* Comparator S
* ----------------------------------------------------------------------------
XCMPS  HOLD_S VSAT SAT_S VBN_SW VBP_SW VDDA VSS as_satcmp

* ----------------------------------------------------------------------------
* Comparator I
* ----------------------------------------------------------------------------
XCMPI  HOLD_I VSAT SAT_I VBN_SW VBP_SW VDDA VSS as_satcmp

* ----------------------------------------------------------------------------
* Idle comparator
* ----------------------------------------------------------------------------
* IDLE is high while HOLD_S lies below VMIN, that is while no usable carrier
* reaches Amp_S.
XCMPL  VMIN   HOLD_S IDLE VBN_SW VBP_SW VDDA VSS as_idlecmp
.ends as_satdet

* ----------------------------------------------------------------------------
* Hold comparator
* ----------------------------------------------------------------------------
* OUT is high while IN is above REF. While OUT is high, about 1.2 uA is taken from
* the mirror diode, which moves the trip point down by that current over the pair gm.
.subckt as_satcmp IN REF OUT VBN_SW VBP_SW VDDA VSS

* tail, 10 uA
XMT    CT     VBP_SW VDDA   VDDA sky130_fd_pr__pfet_01v8 W=8  L=1   nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, low threshold for the 0.2 to 0.9 V hold range, near weak inversion
XMA    DA     IN     CT     VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB    O1     REF    CT     VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
XMLA   DA     DA     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMLB   O1     DA     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* hysteresis
XMH    DA     VBN_SW HS     VSS  sky130_fd_pr__nfet_01v8 W=1  L=2   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMHS   HS     OUT    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 5 uA
XMCS   O2     O1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2  L=1   nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMCL   O2     VBP_SW VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* output inverters
XMI1P  N1     O2     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI1N  N1     O2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P  N2     N1     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI2N  N2     N1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3P  OUT    N2     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMI3N  OUT    N2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends as_satcmp

* ----------------------------------------------------------------------------
* Idle comparator
* ----------------------------------------------------------------------------
* as_satcmp with a larger pair for offset and about a tenth of its hysteresis,
* since the floor lies only millivolts above the rest level. OUT is high while
* IN is above REF.
.subckt as_idlecmp IN REF OUT VBN_SW VBP_SW VDDA VSS

* tail, 10 uA
XMT    CT     VBP_SW VDDA   VDDA sky130_fd_pr__pfet_01v8 W=8  L=1   nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
XMA    DA     IN     CT     VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMB    O1     REF    CT     VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load, long for matching
XMLA   DA     DA     VSS    VSS  sky130_fd_pr__nfet_01v8 W=4  L=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMLB   O1     DA     VSS    VSS  sky130_fd_pr__nfet_01v8 W=4  L=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* hysteresis, about 0.15 uA
XMH    DA     VBN_SW HS     VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=8  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHS   HS     OUT    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 5 uA
XMCS   O2     O1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=4  L=4   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMCL   O2     VBP_SW VDDA   VDDA sky130_fd_pr__pfet_01v8 W=4  L=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* output inverters
XMI1P  N1     O2     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI1N  N1     O2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P  N2     N1     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMI2N  N2     N1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3P  OUT    N2     VDDA   VDDA sky130_fd_pr__pfet_01v8 W=2   L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMI3N  OUT    N2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1   L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends as_idlecmp
