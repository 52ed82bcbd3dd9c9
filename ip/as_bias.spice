* ============================================================================
* as_bias.spice  bias currents and reference voltages
* ============================================================================

* ----------------------------------------------------------------------------
* Bias core, loops cut open
* ----------------------------------------------------------------------------
* GM_CUT and SW_CUT are the far sides of a cut in each loop. as_bias ties them
* back to VBN_GM and SW_DRIVE; the stability testbench probes the cut instead.
.subckt as_bias_core VBN_GM VBN_SW VBP_SW VBIN VPDB GM_CUT SW_DRIVE SW_CUT VDDA VSS

* beta multiplier, gm = k/R_B
* Four units in each device and four R_B units in parallel: the current density, and so
* VBN_GM, stay those of one unit, while four times the area holds the ladder's gm over
* mismatch.
XMG1  VBN_GM   VBN_GM   VSS    VSS  sky130_fd_pr__nfet_01v8     W=8  L=1  nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMG2A GM_LOAD  GM_CUT   GM_SRC VSS  sky130_fd_pr__nfet_01v8     W=8  L=1  nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMG2B GM_LOAD  GM_CUT   GM_SRC VSS  sky130_fd_pr__nfet_01v8     W=8  L=1  nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMG2C GM_LOAD  GM_CUT   GM_SRC VSS  sky130_fd_pr__nfet_01v8     W=8  L=1  nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XMG2D GM_LOAD  GM_CUT   GM_SRC VSS  sky130_fd_pr__nfet_01v8     W=8  L=1  nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XRBA  GM_SRC   VSS      VSS         sky130_fd_pr__res_high_po_0p35 l=18.5
XRBB  GM_SRC   VSS      VSS         sky130_fd_pr__res_high_po_0p35 l=18.5
XRBC  GM_SRC   VSS      VSS         sky130_fd_pr__res_high_po_0p35 l=18.5
XRBD  GM_SRC   VSS      VSS         sky130_fd_pr__res_high_po_0p35 l=18.5
XPG1  VBN_GM   GM_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=4 ad=18.56 as=18.56 pd=129.16 ps=129.16
XPG2  GM_LOAD  GM_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=4 ad=18.56 as=18.56 pd=129.16 ps=129.16

* Vgs/R loop, I x R = Vgs of the unit device
* The sensing device is the unit itself, so its gate is VBN_SW. The mirror
* and follower are low-threshold devices, because the regular PMOS needs
* 1.28 V at 5 uA in ss at -40 C and leaves no room for the stack.
XMS1  SW_DRIVE VBN_SW   VSS    VSS  sky130_fd_pr__nfet_01v8     W=2  L=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMS2  SW_LOAD  SW_CUT   VBN_SW VSS  sky130_fd_pr__nfet_01v8_lvt W=48 L=1  nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XRS   VBN_SW   VSS      VSS         sky130_fd_pr__res_high_po_0p35 l=140
XPS1  SW_DRIVE SW_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=2  nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XPS2  SW_LOAD  SW_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=2  nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* loop compensation, 2 pF
XCS   SW_DRIVE VSS                  sky130_fd_pr__cap_mim_m3_1  W=32 L=32

* start-up, released only when both loops conduct
XPU1  KICK     VSS      VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU1  KICK     VBN_GM   KICK_MID VSS sky130_fd_pr__nfet_01v8    W=2  L=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMU2  KICK_MID VBN_SW   VSS    VSS  sky130_fd_pr__nfet_01v8     W=2  L=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMU3  GM_LOAD  KICK     VSS    VSS  sky130_fd_pr__nfet_01v8     W=1  L=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMU4  SW_LOAD  KICK     VSS    VSS  sky130_fd_pr__nfet_01v8     W=1  L=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* VBP_SW from the unit pair
XMP   VBP_SW   VBN_SW   VSS    VSS  sky130_fd_pr__nfet_01v8     W=2  L=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XPP   VBP_SW   VBP_SW   VDDA   VDDA sky130_fd_pr__pfet_01v8     W=4  L=1  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* VBIN, unit Vgs plus tail headroom
* The headroom resistor takes one constant-gm and one Vgs/R current. Their
* I x R products move in opposite directions over the corners, while Vgs
* follows the amplifier pairs.
XPB1  VBIN     GM_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=1  nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPB2  VBIN     SW_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=2  nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRBIN VBIN     BIN_DIO  VSS         sky130_fd_pr__res_high_po_0p35 l=30
XMB1  BIN_DIO  BIN_DIO  VSS    VSS  sky130_fd_pr__nfet_01v8     W=2  L=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMB2  BIN_DIO  BIN_DIO  VSS    VSS  sky130_fd_pr__nfet_01v8     W=2  L=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCBIN VBIN     VSS                  sky130_fd_pr__cap_mim_m3_1  W=40 L=40

* VPDB, follower replica above the hold level
* Five copies of the peak-detector follower at five times its bleed current
* sit on the resistor, so the quiescent hold level is about 5 uA x R.
XPD   VPDB     SW_LOAD  VDDA   VDDA sky130_fd_pr__pfet_01v8_lvt W=64 L=2  nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMR1  VPDB     VPDB     PDB_SRC VSS sky130_fd_pr__nfet_01v8     W=12 L=2  nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2  VPDB     VPDB     PDB_SRC VSS sky130_fd_pr__nfet_01v8     W=12 L=2  nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR3  VPDB     VPDB     PDB_SRC VSS sky130_fd_pr__nfet_01v8     W=12 L=2  nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR4  VPDB     VPDB     PDB_SRC VSS sky130_fd_pr__nfet_01v8     W=12 L=2  nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR5  VPDB     VPDB     PDB_SRC VSS sky130_fd_pr__nfet_01v8     W=12 L=2  nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRPDB PDB_SRC  VSS      VSS         sky130_fd_pr__res_high_po_0p35 l=50
XCPDB VPDB     VSS                  sky130_fd_pr__cap_mim_m3_1  W=40 L=40
.ends as_bias_core

* ----------------------------------------------------------------------------
* Closed bias block
* ----------------------------------------------------------------------------
.subckt as_bias VBN_GM VBN_SW VBP_SW VBIN VPDB VDDA VSS
XCORE VBN_GM VBN_SW VBP_SW VBIN VPDB VBN_GM SW_DRIVE SW_DRIVE VDDA VSS as_bias_core
.ends as_bias
