* ============================================================================
* as_core.spice  matched peak detectors, preamplifier and Schmitt trigger
* ============================================================================
.subckt as_core INSP INSN INIP ININ HOLD_S HOLD_I CMP VBN_SW VBP_SW VDDA VSS

* peak detectors, drawn as one common-centroid pair
XPDS  INSP   INSN   HOLD_S VBN_SW VDDA VSS as_pd
XPDI  INIP   ININ   HOLD_I VBN_SW VDDA VSS as_pd

* comparison, CMP high when HOLD_I is above HOLD_S
* The Schmitt trigger inverts, so it reads the output that falls with HOLD_I.
XPRE  HOLD_I HOLD_S PRE_P  PRE_N  VBN_SW VBP_SW VDDA VSS as_preamp
XSMT  PRE_N  CMP    VDDA   VSS    as_schmitt
.ends as_core
