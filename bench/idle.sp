* alarmsense idle bench: MODE_HI with no usable carrier
.include channel_fixture.sp

* ============================================================================
* stimulus: four stretches, each judged after its first 10 us
* ============================================================================
* stretch 1, 0 to 40 us: source at 0.9 V, no tone
* stretch 2, 40 to 70 us: 0.1 mV carrier at 5 MHz
* stretch 3, 70 to 100 us: 30 mV interferer at 20 MHz alone
* stretch 4, 100 to 130 us: 100 mV carrier at 5 MHz
VSTR  stretch 0 PWL(0 1 40u 1 40.001u 2 70u 2 70.001u 3 100u 3 100.001u 4)
VCAR  carrier 0 PWL(0 0 40u 0 40.01u 1e-4 70u 1e-4 70.01u 0 100u 0 100.01u 0.1)
VINT  interf  0 PWL(0 0 70u 0 70.01u 0.03 100u 0.03 100.01u 0)
BSP   srcp    0 V = 0.9 + 0.5 * (v(carrier) * sin(2*pi*5e6*time) + v(interf) * sin(2*pi*20e6*time))
BSN   srcn    0 V = 0.9 - 0.5 * (v(carrier) * sin(2*pi*5e6*time) + v(interf) * sin(2*pi*20e6*time))

* ============================================================================
* mode logic
* ============================================================================
VTIE  tie    0 0
ATIE  [tie tie] [d_q_hi d_tm] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_gain d_to3 d_to2 d_to1 d_to0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

.tran 1n 130u 0 2n
.control
save v(stretch) v(mode_hi) v(hys) v(sat_s) v(sat_i) v(cmp) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(stretch) v(mode_hi) v(hys) v(sat_s) v(sat_i) v(cmp) v(vdda)
.endc
.end
