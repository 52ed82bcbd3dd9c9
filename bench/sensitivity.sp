* alarmsense sensitivity bench: in-run bisection of the smallest carrier
.include channel_fixture.sp

* ============================================================================
* stimulus: carrier from the controller's code, 20 log10(carrier / 1 mV) = -16 + code / 16;
* C-I is -15 dB while high_ci is high, else -3 dB
* ============================================================================
BLV   level_db 0 V = -16 + (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8)) / 16
BCI   ci_db    0 V = -3 - 12 * v(high_ci)
BSP   srcp     0 V = 0.9 + 0.5e-3 * pow(10, v(level_db)/20) * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
BSN   srcn     0 V = 0.9 - 0.5e-3 * pow(10, v(level_db)/20) * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))

* ============================================================================
* mode logic and controller
* ============================================================================
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle]
+     [d_mode_hi d_hys d_tsel d_gain d_high_ci d_strobe d_done d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic
ASTB  [d_strobe d_done] [strobe done] from_logic
ACODE [d_high_ci d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [high_ci c8 c7 c6 c5 c4 c3 c2 c1 c0] code_bits
CSTB  strobe  0 5f
CDONE done    0 5f
.model code_bits  dac_bridge out_low=0 out_high=1 t_rise=500p t_fall=500p
.model logic      d_cosim simulation="ivlng" sim_args=["$ROOT/build/sensitivity.vvp"]

.tran 1n 200u 0 2n
.control
save v(level_db) v(ci_db) v(mode_hi) v(hys) v(strobe) v(vdda) v(done)
* the controller raises done once its bracket is narrow enough
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata sensitivity.txt v(level_db) v(ci_db) v(mode_hi) v(hys) v(strobe) v(vdda)
.endc
.end
