* alarmsense power bench: supply power of the whole macro with signals applied
.include ../ip/as_lpf3.spice
.include ../ip/as_channel.spice
.include ../ip/alarmsense.spice
.include ../build/as_logic.spice
.param carrier=0.02

* ============================================================================
* supplies, clock and reset
* ============================================================================
VDDA  vdda   0 PWL(0 0 1u {vdd})
VDDD  vddd   0 PWL(0 0 1u {vdd})
VCLK  clk_s  0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
RCLK  clk_s  clk 50
VRST  rst_s  0 PWL(0 0 2u 0 2.001u {vdd})
RRST  rst_s  rst_n 1k
VLOW  low    0 0
VLD   vload  0 {vdd}

* ============================================================================
* stimulus: 20 mV carrier at C-I = -3 dB from a 1 kOhm differential source
* ============================================================================
BSP   srcp   0 V = 0.9 + 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, 3/20) * sin(2*pi*20e6*time))
BSN   srcn   0 V = 0.9 - 0.5 * {carrier} * (sin(2*pi*5e6*time) + pow(10, 3/20) * sin(2*pi*20e6*time))
RSP   srcp   inp 500
RSN   srcn   inn 500
VTCM  tcm    0 0.9
RTP   tcm    test_inp 500
RTN   tcm    test_inn 500

* ============================================================================
* macro, with a gate load on each output from a supply of its own
* ============================================================================
XTOP  inp inn test_inp test_inn clk rst_n low low mode_hi to3 to2 to1 to0 vdda vddd 0 alarmsense
XL0   mode_hi 0 0 vload vload l0 sky130_fd_sc_hd__buf_2
XL1   to2     0 0 vload vload l1 sky130_fd_sc_hd__buf_2
XL2   to1     0 0 vload vload l2 sky130_fd_sc_hd__buf_2
XL3   to0     0 0 vload vload l3 sky130_fd_sc_hd__buf_2

.tran 1n 20u 0 2n
.control
save i(VDDA) i(VDDD) v(vdda)
run
meas tran i_analog avg i(VDDA) from=15u to=20u
meas tran i_logic  avg i(VDDD) from=15u to=20u
meas tran v_supply avg v(vdda) from=15u to=20u
let analog_mw = -i_analog * v_supply * 1e3
let logic_mw  = -i_logic * v_supply * 1e3
let total_mw  = analog_mw + logic_mw
print analog_mw
print logic_mw
print total_mw
.endc
.end
