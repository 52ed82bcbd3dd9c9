* ============================================================================
* channel_fixture.sp  supplies, clock, reset, source and channel
* ============================================================================
* Shared by the decks that run the whole channel. The including deck drives srcp
* and srcn (open-circuit voltage of the 1 kOhm source) and instantiates the logic
* between the d_ nodes.
.include ../ip/as_lpf3.spice
.include ../ip/as_channel.spice

* ---- supplies, clock and reset ---------------------------------------------------
VDDA  vdda   0 PWL(0 0 1u {vdd})
VDDD  vddd   0 PWL(0 0 1u {vdd})
VCLK  clk_s  0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clk_s  clk 50
CCLK  clk    0 5f
VRST  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
RRST  rst_s  rst_n 1k
CRST  rst_n  0 5f

* ---- 1 kOhm differential source at 0.9 V; tester inputs idle ---------------------
RSP   srcp   inp 500
RSN   srcn   inn 500
VTCM  tcm    0 0.9
RTP   tcm    test_inp 500
RTN   tcm    test_inn 500

* ---- channel --------------------------------------------------------------------
XCH   inp inn test_inp test_inn hys tsel gain cmp sat_s sat_i idle vdda vddd 0 as_channel
AIN   [clk rst_n cmp sat_s sat_i idle] [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle] to_logic
AOUT  [d_mode_hi d_hys d_tsel d_gain] [mode_hi hys tsel gain] from_logic
CMODE mode_hi 0 50f

* One threshold at mid-supply: a window between in_low and in_high gives unknown states,
* and Verilog counts 0-x-1 as two edges.
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p
