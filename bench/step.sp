* alarmsense step bench: MODE_HI through C-I steps of -3, -15 and -3 dB
.include ../ip/as_lpf3.spice
.include ../ip/as_channel.spice
.param carrier=0.02

* ============================================================================
* supplies, clock and reset
* ============================================================================
VDDA  vdda   0 PWL(0 0 1u {vdd})
VDDD  vddd   0 PWL(0 0 1u {vdd})
VCLK  clk_s  0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clk_s  clk 50
CCLK  clk    0 5f
VRST  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
RRST  rst_s  rst_n 1k
CRST  rst_n  0 5f
VTIE  tie    0 0

* ============================================================================
* stimulus: 5 MHz carrier and 20 MHz interferer from a 1 kOhm differential source
* ============================================================================
VCI   ci_db  0 PWL(0 -3 30u -3 30.001u -15 55u -15 55.001u -3)
BSP   srcp   0 V = 0.9 + 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
BSN   srcn   0 V = 0.9 - 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
RSP   srcp   inp 500
RSN   srcn   inn 500
VTCM  tcm    0 0.9
RTP   tcm    test_inp 500
RTN   tcm    test_inn 500

* ============================================================================
* channel and mode logic
* ============================================================================
XCH   inp inn test_inp test_inn hys tsel cmp sat_s sat_i vdda vddd 0 as_channel

AIN   [clk rst_n cmp sat_s sat_i tie tie] [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_q_hi d_tm] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_to2 d_to1 d_to0] logic
AOUT  [d_mode_hi d_hys d_tsel] [mode_hi hys tsel] from_logic
CMODE mode_hi 0 50f

* One threshold at mid-supply: a window between in_low and in_high gives unknown states,
* and Verilog counts 0-x-1 as two edges.
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p
.model logic      d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

.tran 1n 80u 0 2n
.control
save v(ci_db) v(mode_hi) v(sat_s) v(sat_i) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(ci_db) v(mode_hi) v(sat_s) v(sat_i) v(vdda)
.endc
.end
