* alarmsense saturation bench: SAT_S and SAT_I on the whole channel with its logic
.include channel_fixture.sp

* ============================================================================
* stimulus: 20 mV carrier at C-I = -9 dB, then 40 mV at -10 dB
* ============================================================================
* At 40 mV and -10 dB both flags must be high, with MODE_HI. CMP stays low there only
* at ff_hot (cmp_low_at_40mv), so the flags' own path to MODE_HI is shown by the logic
* testbench. At 20 mV and -9 dB both flags must stay low.
VCAR  carrier 0 PWL(0 0.02 30u 0.02 30.001u 0.04)
VCI   ci_db   0 PWL(0 -9 30u -9 30.001u -10)
BSP   srcp    0 V = 0.9 + 0.5 * v(carrier) * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
BSN   srcn    0 V = 0.9 - 0.5 * v(carrier) * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))

* ============================================================================
* mode logic
* ============================================================================
VTIE  tie    0 0
ATIE  [tie tie] [d_q_hi d_tm] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_gain d_to3 d_to2 d_to1 d_to0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

.tran 1n 50u 0 2n
.control
save v(carrier) v(mode_hi) v(sat_s) v(sat_i) v(cmp) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata saturation.txt v(carrier) v(mode_hi) v(sat_s) v(sat_i) v(cmp) v(vdda)
.endc
.end
