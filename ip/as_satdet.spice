* ============================================================================
* as_satdet.spice  saturation threshold and two hold comparators
* ============================================================================
* VSAT is the hold level of a replica follower whose gate sits a fraction of
* Amp_I's limited swing above VPDB, so the follower body effect is the same as in
* the detectors at that level. VMIN is made the same way a few millivolts above
* the rest level of HOLD_S. VBN_GM and VBIN are not used inside.

* ----------------------------------------------------------------------------
* Detector core, shift loop cut open
* ----------------------------------------------------------------------------
* LCUT is the far side of a cut in the shift loop at the follower gate. as_satdet
* ties it back to LDRV; the stability testbench probes the cut instead. VSAT and
* VMIN are brought out so that they keep their names inside as_satdet.
.subckt as_satdet_core HOLD_S HOLD_I SAT_S SAT_I IDLE VBN_GM VBN_SW VBP_SW VBIN VPDB VSAT VMIN LDRV LCUT VDDA VSS

* ----------------------------------------------------------------------------
* Threshold VSAT
* ----------------------------------------------------------------------------
* bias filter; a comparator edge must not move the bleeds through the shared gate
XRFN   VBN_SW VBNF   VSS  sky130_fd_pr__res_high_po_0p35 l=107
XCFN   VBNF   VSS                sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* shift current, a Vgs/R loop of its own
* Every copy of VBN_SW carries the mismatch of the bias sense device and of the
* mirrors that copy it, which moved VSAT by 25 mV (sigma). This loop repeats the
* bias Vgs/R loop with the same unit device and resistor, so its current is the
* switch unit's I x R, and only its own large PMOS pair copies it. Vgs/R times a
* string of the same poly follows Vgs, which falls 9 % from ss_cold to ff_hot as
* Amp_I's limited peak above VPDB does.
XLS1   LDRV   LVG    VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=1  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLS2   LLOAD  LCUT   LVG    VSS  sky130_fd_pr__nfet_01v8_lvt W=48   L=1  nf=1 ad=13.92 as=13.92 pd=96.58  ps=96.58
XLR    LVG    VSS    VSS         sky130_fd_pr__res_high_po_0p35 l=140
XLP1   LDRV   LLOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=128  L=4  nf=4 ad=18.56 as=18.56 pd=129.16 ps=129.16
XLP2   LLOAD  LLOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=128  L=4  nf=4 ad=18.56 as=18.56 pd=129.16 ps=129.16

* loop compensation, 3.6 pF for the larger mirror
XLC1   LDRV   VSS                sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XLC2   LDRV   VSS                sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* start-up, released once the loop conducts
XLU1   LKICK  VSS    VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12  as=0.12  pd=1.42   ps=1.42
XLU2   LKICK  LVG    VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=1  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLU3   LLOAD  LKICK  VSS    VSS  sky130_fd_pr__nfet_01v8     W=1    L=1  nf=1 ad=0.29  as=0.29  pd=2.58   ps=2.58

* shift copy, 16 times the area of the bias mirror units for matching
XMSA   XG     LLOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=128  L=4  nf=4 ad=18.56 as=18.56 pd=129.16 ps=129.16

* string, tapped 7 mV above VPDB for VMIN
XRS    XG     XM     VSS  sky130_fd_pr__res_high_po_0p69 l=134.1
XRM    XM     VPDB   VSS  sky130_fd_pr__res_high_po_0p69 l=1.72

* The shift current is taken back out of VPDB by a copy of itself, so VPDB
* carries only the mismatch of the two copies.
XMSB   GRT    LLOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=128  L=4  nf=4 ad=18.56 as=18.56 pd=129.16 ps=129.16
XMRD   GRT    GRT    VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=1  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMRM   VPDB   GRT    VSS    VSS  sky130_fd_pr__nfet_01v8     W=2    L=1  nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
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
.ends as_satdet_core

* ----------------------------------------------------------------------------
* Closed detector block
* ----------------------------------------------------------------------------
.subckt as_satdet HOLD_S HOLD_I SAT_S SAT_I IDLE VBN_GM VBN_SW VBP_SW VBIN VPDB VDDA VSS
XCORE  HOLD_S HOLD_I SAT_S SAT_I IDLE VBN_GM VBN_SW VBP_SW VBIN VPDB VSAT VMIN LDRV LDRV VDDA VSS as_satdet_core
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
