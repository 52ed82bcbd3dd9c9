* alarmsense threshold bench: in-run bisection of C-I with a 20 mV carrier
.include channel_fixture.sp
.param carrier=0.02

* ============================================================================
* stimulus: C-I from the controller's code, ci_db = -16 + code / 32
* ============================================================================
BCI   ci_db  0 V = -16 + (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8)) / 32
BSP   srcp   0 V = 0.9 + 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
BSN   srcn   0 V = 0.9 - 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))

* ============================================================================
* mode logic and controller
* ============================================================================
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle]
+     [d_mode_hi d_hys d_tsel d_gain d_high_ci d_strobe d_done d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic
ASTB  [d_strobe d_done] [strobe done] from_logic
ACODE [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [c8 c7 c6 c5 c4 c3 c2 c1 c0] code_bits
CSTB  strobe  0 5f
CDONE done    0 5f
.model code_bits  dac_bridge out_low=0 out_high=1 t_rise=500p t_fall=500p
.model logic      d_cosim simulation="ivlng" sim_args=["$ROOT/build/SEARCH.vvp"]

* The stop bounds six trials that each end in a restore, with MODE_HI's release dwell.
* measure/model.py rewrites this line for its transistor bisection, so change both together.
.tran 1n 170u 0 2n
.control
save v(ci_db) v(mode_hi) v(hys) v(strobe) v(vdda) v(done)
* the controller raises done once its bracket is narrow enough
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(ci_db) v(mode_hi) v(hys) v(strobe) v(vdda)
.endc
.end
