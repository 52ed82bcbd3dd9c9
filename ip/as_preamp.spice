* ============================================================================
* as_preamp.spice  two-stage comparator preamplifier
* ============================================================================
* ----------------------------------------------------------------------------
* Preamplifier, common-mode loop cut open
* ----------------------------------------------------------------------------
* CM_SINK is the far side of a cut in the common-mode loop. as_preamp ties it
* back to CM_GATE; the stability testbench probes the cut instead.
.subckt as_preamp_core INP INN OUTP OUTN CM_GATE CM_SINK VBN_SW VBP_SW VDDA VSS

* ----------------------------------------------------------------------------
* Stage 1, PMOS pair on resistor loads
* ----------------------------------------------------------------------------
* The loads hold 5 uA x R, so the next pair sits near 0.45 V at every
* corner. Low-threshold PMOS leave room for a 0.8 V hold level at 1.62 V.

* tail, two units
XPT1A TAIL1  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPT1B TAIL1  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* input pair, 160 um2 each for offset
XP1P  MID_N  INP    TAIL1 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58
XP1N  MID_P  INN    TAIL1 VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=2 nf=1 ad=23.2  as=23.2  pd=160.58 ps=160.58

* loads, 90 kOhm in four segments
XR1P1 MID_N  R1P_1    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1P2 R1P_1  R1P_2    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1P3 R1P_2  R1P_3    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1P4 R1P_3  VSS      VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1N1 MID_P  R1N_1    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1N2 R1N_1  R1N_2    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1N3 R1N_2  R1N_3    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XR1N4 R1N_3  VSS      VSS sky130_fd_pr__res_high_po_0p69 l=47.25

* first pole, near 1 MHz
XC1   MID_P  MID_N             sky130_fd_pr__cap_mim_m3_1  W=21 L=21

* ----------------------------------------------------------------------------
* Stage 2, same as stage 1 at the same levels
* ----------------------------------------------------------------------------

* tail, two units
XPTMA TAILM  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPTMB TAILM  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* pair
XPMP  MID2_P MID_N  TAILM VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
XPMN  MID2_N MID_P  TAILM VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58

* loads, 90 kOhm in four segments
XRMP1 MID2_P RMP_1    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMP2 RMP_1  RMP_2    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMP3 RMP_2  RMP_3    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMP4 RMP_3  VSS      VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMN1 MID2_N RMN_1    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMN2 RMN_1  RMN_2    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMN3 RMN_2  RMN_3    VSS sky130_fd_pr__res_high_po_0p69 l=47.25
XRMN4 RMN_3  VSS      VSS sky130_fd_pr__res_high_po_0p69 l=47.25

* second pole
XCM   MID2_P MID2_N            sky130_fd_pr__cap_mim_m3_1  W=21 L=21

* ----------------------------------------------------------------------------
* Stage 3, PMOS pair with output level from the Schmitt replica
* ----------------------------------------------------------------------------
* The load resistors meet at the common-mode sense node. The sinks are
* steered until that node equals the replica midpoint, so at balance the
* Schmitt input rests at its own switching point.

* tail, two units
XPT2A TAIL2  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPT2B TAIL2  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* pair
XP2P  OUTP   MID2_N TAIL2 VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58
XP2N  OUTN   MID2_P TAIL2 VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=1 ad=11.6  as=11.6  pd=80.58 ps=80.58

* sinks, long for output resistance
XMS2P OUTP   CM_SINK VSS  VSS  sky130_fd_pr__nfet_01v8     W=2  L=4 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMS2N OUTN   CM_SINK VSS  VSS  sky130_fd_pr__nfet_01v8     W=2  L=4 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* loads, 600 kOhm to the sense node in twelve segments
XR2P1 OUTP   R2P_1    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P2 R2P_1  R2P_2    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P3 R2P_2  R2P_3    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P4 R2P_3  R2P_4    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P5 R2P_4  R2P_5    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P6 R2P_5  R2P_6    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P7 R2P_6  R2P_7    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P8 R2P_7  R2P_8    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P9 R2P_8  R2P_9    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P10 R2P_9  R2P_10   VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P11 R2P_10 R2P_11   VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2P12 R2P_11 CM_SENSE VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N1 OUTN   R2N_1    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N2 R2N_1  R2N_2    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N3 R2N_2  R2N_3    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N4 R2N_3  R2N_4    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N5 R2N_4  R2N_5    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N6 R2N_5  R2N_6    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N7 R2N_6  R2N_7    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N8 R2N_7  R2N_8    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N9 R2N_8  R2N_9    VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N10 R2N_9  R2N_10   VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N11 R2N_10 R2N_11   VSS sky130_fd_pr__res_high_po_0p35 l=49.75
XR2N12 R2N_11 CM_SENSE VSS sky130_fd_pr__res_high_po_0p35 l=49.75

* third pole, across the load resistors
* These also carry the common-mode sense past the pair's gate capacitance,
* which would otherwise add a pole inside the common-mode loop.
XC2P  OUTP   CM_SENSE          sky130_fd_pr__cap_mim_m3_1  W=16 L=16
XC2N  OUTN   CM_SENSE          sky130_fd_pr__cap_mim_m3_1  W=16 L=16

* common-mode loop, one unit
XPTC  TAILC  VBP_SW VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPCR  CM_GATE REPLICA  TAILC VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
XPCS  VSS     CM_SENSE TAILC VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
XMCD  CM_GATE CM_GATE  VSS   VSS  sky130_fd_pr__nfet_01v8     W=1  L=4 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* common-mode compensation, 2 pF in four units
* The sense node is a virtual ground for the signal, so this capacitor slows
* the common-mode loop alone and leaves the differential bandwidth as it is.
XCCS1 CM_SENSE VSS             sky130_fd_pr__cap_mim_m3_1  W=16 L=16
XCCS2 CM_SENSE VSS             sky130_fd_pr__cap_mim_m3_1  W=16 L=16
XCCS3 CM_SENSE VSS             sky130_fd_pr__cap_mim_m3_1  W=16 L=16
XCCS4 CM_SENSE VSS             sky130_fd_pr__cap_mim_m3_1  W=16 L=16

* ----------------------------------------------------------------------------
* Schmitt input-stage replica, input tied to output
* ----------------------------------------------------------------------------
XMRN1 RLOW    REPLICA VSS   VSS  sky130_fd_pr__nfet_01v8     W=1   L=1 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMRN2 REPLICA REPLICA RLOW  VSS  sky130_fd_pr__nfet_01v8     W=1   L=1 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMRP2 REPLICA REPLICA RHIGH VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRP1 RHIGH   REPLICA VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends as_preamp_core

* ----------------------------------------------------------------------------
* Closed preamplifier
* ----------------------------------------------------------------------------
.subckt as_preamp INP INN OUTP OUTN VBN_SW VBP_SW VDDA VSS
XCORE INP INN OUTP OUTN CM_GATE CM_GATE VBN_SW VBP_SW VDDA VSS as_preamp_core
.ends as_preamp
