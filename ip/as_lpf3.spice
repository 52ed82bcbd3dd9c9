* ============================================================================
* as_lpf3.spice  third-order elliptic gm-C ladder low-pass
* ============================================================================

* ============================================================================
* filter
* ============================================================================
.subckt as_lpf3 INP INN TINP TINN OUTP OUTN TSEL VBN_GM VBIN VDDA VSS
XLAD  INP INN TINP TINN N1P N1N XP XN OUTP OUTN N1P N1N XP XN OUTP OUTN
+     TSEL VBN_GM VBIN VDDA VSS  as_lpf3_ladder
.ends as_lpf3

* ============================================================================
* ladder
* ============================================================================
* The common-mode sense inputs of each node (S1, SX, S3) are pins of their
* own, so a testbench can open every CMFB loop of one node at once.
.subckt as_lpf3_ladder INP INN TINP TINN N1P N1N XP XN OUTP OUTN
+     S1P S1N SXP SXN S3P S3N TSEL VBN_GM VBIN VDDA VSS

* source into node 1
XGIN  INP  INN  TINP TINN N1P  N1N  S1P  S1N  TSEL VBN_GM VBIN VDDA VSS  as_gm_in

* source termination
XGT1  N1N  N1P  N1P  N1N  S1P  S1N  VBN_GM VBIN VDDA VSS  as_gm  units=4

* gyrator, node 1 to inductor node and back
XGG1  XN   XP   N1P  N1N  S1P  S1N  VBN_GM VBIN VDDA VSS  as_gm  units=8
XGG2  N1P  N1N  XP   XN   SXP  SXN  VBN_GM VBIN VDDA VSS  as_gm  units=8

* gyrator, inductor node to output and back
XGG3  OUTN OUTP XP   XN   SXP  SXN  VBN_GM VBIN VDDA VSS  as_gm  units=8
XGG4  XP   XN   OUTP OUTN S3P  S3N  VBN_GM VBIN VDDA VSS  as_gm  units=8

* load termination
XGT3  OUTN OUTP OUTP OUTN S3P  S3N  VBN_GM VBIN VDDA VSS  as_gm  units=4

* ============================================================================
* ladder capacitors
* ============================================================================
* Each node has 1 pF from either side to ground, which sets the bandwidth
* of its CMFB loops, and a floating capacitor of two antiparallel halves for
* the rest of its differential value.

* node 1
XG1P  N1P  VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1  L=22.1
XG1N  N1N  VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1  L=22.1
XC1A  N1P  N1N  sky130_fd_pr__cap_mim_m3_1  W=20.1  L=20.1
XC1B  N1N  N1P  sky130_fd_pr__cap_mim_m3_1  W=20.1  L=20.1

* inductor node
XGXP  XP   VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1  L=22.1
XGXN  XN   VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1  L=22.1
XCXA  XP   XN   sky130_fd_pr__cap_mim_m3_1  W=31.4  L=31.4
XCXB  XN   XP   sky130_fd_pr__cap_mim_m3_1  W=31.4  L=31.4

* output node
XG3P  OUTP VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1  L=22.1
XG3N  OUTN VSS  sky130_fd_pr__cap_mim_m3_1  W=22.1  L=22.1
XC3A  OUTP OUTN sky130_fd_pr__cap_mim_m3_1  W=20.1  L=20.1
XC3B  OUTN OUTP sky130_fd_pr__cap_mim_m3_1  W=20.1  L=20.1

* bridging capacitor, sets the 17 MHz notch
XC2P  N1P  OUTP sky130_fd_pr__cap_mim_m3_1  W=14.2  L=14.2
XC2N  N1N  OUTN sky130_fd_pr__cap_mim_m3_1  W=14.2  L=14.2
.ends as_lpf3_ladder
