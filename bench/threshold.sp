* alarmsense threshold bench: in-run bisection of C-I with a 20 mV carrier
.include $ROOT/ip/as_lpf3.spice
.include $ROOT/ip/as_channel.spice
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

* ============================================================================
* stimulus: C-I from the controller's code, ci_db = -16 + code / 32
* ============================================================================
BCI   ci_db  0 V = -16 + (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8)) / 32
BSP   srcp   0 V = 0.9 + 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
BSN   srcn   0 V = 0.9 - 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, -v(ci_db)/20) * sin(2*pi*20e6*time))
RSP   srcp   inp 500
RSN   srcn   inn 500
VTCM  tcm    0 0.9
RTP   tcm    test_inp 500
RTN   tcm    test_inn 500

* ============================================================================
* channel, mode logic and controller
* ============================================================================
XCH   inp inn test_inp test_inn hys tsel cmp sat_s sat_i vdda vddd 0 as_channel

AIN   [clk rst_n cmp sat_s sat_i] [d_clk d_rst_n d_cmp d_sat_s d_sat_i] to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i]
+     [d_mode_hi d_hys d_tsel d_strobe d_done d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic
AOUT  [d_mode_hi d_hys d_tsel d_strobe d_done] [mode_hi hys tsel strobe done] from_logic
ACODE [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [c8 c7 c6 c5 c4 c3 c2 c1 c0] code_bits
CMODE mode_hi 0 50f
CSTB  strobe  0 5f
CDONE done    0 5f

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p
.model code_bits  dac_bridge out_low=0 out_high=1 t_rise=500p t_fall=500p
.model logic      d_cosim simulation="ivlng" sim_args=["$ROOT/build/threshold_DIRECTION.vvp"]

.tran 1n 140u 0 2n
.control
save v(ci_db) v(mode_hi) v(strobe) v(vdda) v(done)
* the controller raises done once its bracket is narrow enough
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(ci_db) v(mode_hi) v(strobe) v(vdda)
.endc
.end
