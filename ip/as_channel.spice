* ============================================================================
* as_channel.spice  alarmsense analog channel with its logic buffers
* ============================================================================
.subckt as_channel INP INN TEST_INP TEST_INN HYS TSEL GAIN CMP SAT_S SAT_I IDLE VDDA VDDD VSS
+ params: nu_s=500 nu_i=102

* ---- bias ------------------------------------------------------------------
XBIAS   VBN_GM VBN_SW VBP_SW VBIN VPDB VDDA VSS                         as_bias

* ---- carrier path: filter and Amp_S ------------------------------------------
XLPF    INP INN TEST_INP TEST_INN FOP FON TSEL_A VBN_GM VBIN VDDA VSS     as_lpf3
* Amp_S keeps its TEST pair as a dummy with the tail off, and HYS open
XAMPS   FOP FON VBIN VBIN ASP ASN VSS VSS GAIN_A VBN_SW VBIN VPDB VDDA VSS       as_amp nu={nu_s}

* ---- interference path: Amp_I ------------------------------------------------
XAMPI   INP INN TEST_INP TEST_INN AIP AIN TSEL_A HYS_A GAIN_A VBN_SW VBIN VPDB VDDA VSS as_amp nu={nu_i}

* ---- detectors, comparison and saturation ------------------------------------
XCORE   ASP ASN AIP AIN HOLD_S HOLD_I CMP_A VBN_SW VBP_SW VDDA VSS        as_core
XSAT    HOLD_S HOLD_I SAT_S_A SAT_I_A IDLE_A VBN_GM VBN_SW VBP_SW VBIN VPDB VDDA VSS as_satdet

* ---- buffers to and from the logic -------------------------------------------
XBCMP   CMP_A   VSS VSS VDDD VDDD CMP    sky130_fd_sc_hd__buf_2
XBSATS  SAT_S_A VSS VSS VDDD VDDD SAT_S  sky130_fd_sc_hd__buf_2
XBSATI  SAT_I_A VSS VSS VDDD VDDD SAT_I  sky130_fd_sc_hd__buf_2
XBIDLE  IDLE_A  VSS VSS VDDD VDDD IDLE   sky130_fd_sc_hd__buf_2
XBHYS   HYS     VSS VSS VDDA VDDA HYS_A  sky130_fd_sc_hd__buf_2
XBTSEL  TSEL    VSS VSS VDDA VDDA TSEL_A sky130_fd_sc_hd__buf_2
XBGAIN  GAIN    VSS VSS VDDA VDDA GAIN_A sky130_fd_sc_hd__buf_2

* ---- estimated wire loads ----------------------------------------------------
* 20 fF a net between blocks (about 100 um of met2 with its fringe); 40 fF on the long
* runs from the pins to both paths and on the shared bias lines.
* HOLD_S, HOLD_I and CMP_A carry the extracted wiring of the drawn core instead.
CW01 INP      VSS 40f
CW02 INN      VSS 40f
CW03 TEST_INP VSS 40f
CW04 TEST_INN VSS 40f
CW05 FOP      VSS 20f
CW06 FON      VSS 20f
CW07 ASP      VSS 20f
CW08 ASN      VSS 20f
CW09 AIP      VSS 20f
CW10 AIN      VSS 20f
CW14 SAT_S_A  VSS 20f
CW15 SAT_I_A  VSS 20f
CW16 HYS_A    VSS 20f
CW17 TSEL_A   VSS 20f
CW18 VBN_GM   VSS 40f
CW19 VBN_SW   VSS 40f
CW20 VBP_SW   VSS 40f
CW21 VBIN     VSS 40f
CW22 VPDB     VSS 40f
CW23 IDLE_A   VSS 20f
CW24 GAIN_A   VSS 20f
.ends as_channel
