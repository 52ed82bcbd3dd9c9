* alarmsense envelope bench: MODE_HI on multi-tone carriers and interferers
.include channel_fixture.sp
.include envelope_tones.sp

* ============================================================================
* stimulus: four stretches of 40 us, each judged after its first 20 us
* ============================================================================
* Carrier levels are the peak of a single tone of equal RMS. The run starts at
* -15 dB, where reset already holds MODE_HI high, so no lead-in is needed.
* stretch 1, 0 to 40 us:    5 mV at -15 dB
* stretch 2, 40 to 80 us:   5 mV at -3 dB
* stretch 3, 80 to 120 us:  10 mV at -15 dB
* stretch 4, 120 to 160 us: 10 mV at -3 dB
VSTR  stretch 0 PWL(0 1 40u 1 40.001u 2 80u 2 80.001u 3 120u 3 120.001u 4)
VCAR  carrier 0 PWL(0 5m 80u 5m 80.001u 10m)
VCI   ci_db   0 PWL(0 -15 40u -15 40.001u -3 80u -3 80.001u -15 120u -15 120.001u -3)
BSP   srcp    0 V = 0.9 + 0.5 * v(carrier) * (v(carsum) + pow(10, -v(ci_db)/20) * v(intsum))
BSN   srcn    0 V = 0.9 - 0.5 * v(carrier) * (v(carsum) + pow(10, -v(ci_db)/20) * v(intsum))

* ============================================================================
* mode logic
* ============================================================================
VTIE  tie    0 0
ATIE  [tie tie] [d_q_hi d_tm] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_gain d_to3 d_to2 d_to1 d_to0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

.tran 1n 160u 0 2n
.control
save v(stretch) v(carrier) v(ci_db) v(clk) v(mode_hi) v(cmp) v(sat_s) v(sat_i) v(idle) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata envelope.txt v(stretch) v(carrier) v(ci_db) v(clk) v(mode_hi) v(cmp) v(sat_s) v(sat_i) v(idle) v(vdda)
.endc
.end
