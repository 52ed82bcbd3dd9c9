* ============================================================================
* alarmsense.spice  macro top: analog channel and mode logic
* ============================================================================
* The logic is the synthesised netlist of rtl/as_logic.sv in kit cells (build/as_logic.spice).
.subckt alarmsense INP INN TEST_INP TEST_INN CLK RST_N TM Q_HI MODE_HI
+ TEST_OUT3 TEST_OUT2 TEST_OUT1 TEST_OUT0 VDDA VDDD VSS

XCH    INP INN TEST_INP TEST_INN HYS TSEL GAIN CMP SAT_S SAT_I IDLE VDDA VDDD VSS as_channel
XLOGIC CLK RST_N CMP SAT_S SAT_I IDLE Q_HI TM MODE_HI HYS TSEL GAIN TEST_OUT3 TEST_OUT2 TEST_OUT1 TEST_OUT0
+      VDDD VSS as_logic

* ---- estimated wire loads ----------------------------------------------------
CW1 CMP   VSS 20f
CW2 SAT_S VSS 20f
CW3 SAT_I VSS 20f
CW6 IDLE  VSS 20f
CW4 HYS   VSS 20f
CW5 TSEL  VSS 20f
CW7 GAIN  VSS 20f
.ends alarmsense
