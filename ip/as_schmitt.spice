* ============================================================================
* as_schmitt.spice  six-transistor CMOS Schmitt trigger
* ============================================================================
.subckt as_schmitt IN OUT VDDA VSS

* input stack
* Low-threshold PMOS keep the midpoint current up at 1.62 V and -40 C, where
* the regular PMOS and NMOS thresholds add up to more than the supply.
XMN1  NLOW  IN    VSS   VSS  sky130_fd_pr__nfet_01v8     W=1    L=1 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN2  OUT   IN    NLOW  VSS  sky130_fd_pr__nfet_01v8     W=1    L=1 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMP2  OUT   IN    PHIGH VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5  L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1  PHIGH IN    VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5  L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feedback, window 0.1 to 0.25 V about the midpoint
XMNF  VDDA  OUT   NLOW  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=8 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42
XMPF  VSS   OUT   PHIGH VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.12  as=0.12  pd=1.42 ps=1.42
.ends as_schmitt
