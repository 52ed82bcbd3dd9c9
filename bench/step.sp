* alarmsense step bench: MODE_HI through C-I steps of -3, -15 and -3 dB
.include channel_fixture.sp
.param carrier=0.02

* ============================================================================
* stimulus: 5 MHz carrier and 20 MHz interferer
* ============================================================================
VCI   ci_db  0 PWL(0 -3 30u -3 30.001u -15 55u -15 55.001u -3)
BSP   srcp   0 V = 0.9 + 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
BSN   srcn   0 V = 0.9 - 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))

* ============================================================================
* mode logic
* ============================================================================
VTIE  tie    0 0
ATIE  [tie tie] [d_q_hi d_tm] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_gain d_to3 d_to2 d_to1 d_to0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

.tran 1n 80u 0 2n
.control
save v(ci_db) v(mode_hi) v(sat_s) v(sat_i) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(ci_db) v(mode_hi) v(sat_s) v(sat_i) v(vdda)
.endc
.end
