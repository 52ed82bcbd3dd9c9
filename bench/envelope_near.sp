* alarmsense envelope bench near the threshold: MODE_HI edges in 100 us
.include channel_fixture.sp
.include envelope_tones.sp
.param carrier=0.005 ci_db=-6

* ============================================================================
* stimulus: one carrier level and C-I, judged after a 20 us lead-in
* ============================================================================
* The carrier level is the peak of a single tone of equal RMS. MODE_HI first
* falls about 22 us into the run, after the hold-off and the release dwell, and
* the measure leaves that fall out.
VSTR  stretch 0 PWL(0 0 20u 0 20.001u 1)
BSP   srcp    0 V = 0.9 + 0.5 * {carrier} * (v(carsum) + pow(10, -{ci_db}/20) * v(intsum))
BSN   srcn    0 V = 0.9 - 0.5 * {carrier} * (v(carsum) + pow(10, -{ci_db}/20) * v(intsum))

* ============================================================================
* mode logic
* ============================================================================
VTIE  tie    0 0
ATIE  [tie tie] [d_q_hi d_tm] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_gain d_to3 d_to2 d_to1 d_to0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

.tran 1n 120u 0 2n
.control
save v(stretch) v(clk) v(mode_hi) v(cmp) v(sat_s) v(sat_i) v(idle) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata near.txt v(stretch) v(clk) v(mode_hi) v(cmp) v(sat_s) v(sat_i) v(idle) v(vdda)
.endc
.end
