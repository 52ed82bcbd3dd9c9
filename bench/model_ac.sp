* alarmsense model bench: small-signal response of the filter and both amplifiers
* ============================================================================
* model_ac.sp  filter and amplifier responses inside the channel
* ============================================================================
.include ../ip/as_lpf3.spice
.include ../ip/as_channel.spice

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VTSEL tsel  0 0
VGAIN gain_c 0 0
BGAIN gain  0 V = {vdd} * v(gain_c)
VHYS  hys_c 0 0
BHYS  hys_s 0 V = {vdd} * v(hys_c)
RHYS  hys_s hys 1k

* ---- 1 kOhm differential source at 0.9 V --------------------------------------
VSP   srcp  0 DC 0.9 AC 0.5
VSN   srcn  0 DC 0.9 AC 0.5 180
RSP   srcp  inp 500
RSN   srcn  inn 500
VTCM  tcm   0 0.9
RTP   tcm   test_inp 500
RTN   tcm   test_inn 500

* ---- channel as instantiated, with the logic's input buffers as loads -------------
XCH   inp inn test_inp test_inn hys tsel gain cmp sat_s sat_i idle vdda vddd 0 as_channel
XLD1  cmp   0 0 vddd vddd lcmp  sky130_fd_sc_hd__buf_2
XLD2  sat_s 0 0 vddd vddd lsats sky130_fd_sc_hd__buf_2
XLD3  sat_i 0 0 vddd vddd lsati sky130_fd_sc_hd__buf_2
XLD4  idle  0 0 vddd vddd lidle sky130_fd_sc_hd__buf_2

.control
save v(srcp) v(srcn) v(xch.fop) v(xch.fon) v(xch.asp) v(xch.asn) v(xch.aip) v(xch.ain)
set wr_singlescale
set wr_vecnames

* ---- HYS low ----
ac dec 20 500k 100meg
let source = v(srcp) - v(srcn)
let filter = (v(xch.fop) - v(xch.fon)) / source
let amp_s  = (v(xch.asp) - v(xch.asn)) / (v(xch.fop) - v(xch.fon))
let amp_i  = (v(xch.aip) - v(xch.ain)) / source
let filter_re = real(filter)
let filter_im = imag(filter)
let amp_s_re  = real(amp_s)
let amp_s_im  = imag(amp_s)
let amp_i_re  = real(amp_i)
let amp_i_im  = imag(amp_i)
wrdata model_ac.txt filter_re filter_im amp_s_re amp_s_im amp_i_re amp_i_im

* ---- HYS high: Amp_I alone ----
alter vhys dc = 1
ac dec 20 500k 100meg
let amp_i  = (v(xch.aip) - v(xch.ain)) / (v(srcp) - v(srcn))
let amp_i_re = real(amp_i)
let amp_i_im = imag(amp_i)
wrdata model_ac_hys.txt amp_i_re amp_i_im

* ---- GAIN high, HYS low: both amplifiers ----
alter vhys dc = 0
alter vgain dc = 1
ac dec 20 500k 100meg
let amp_s  = (v(xch.asp) - v(xch.asn)) / (v(xch.fop) - v(xch.fon))
let amp_i  = (v(xch.aip) - v(xch.ain)) / (v(srcp) - v(srcn))
let amp_s_re = real(amp_s)
let amp_s_im = imag(amp_s)
let amp_i_re = real(amp_i)
let amp_i_im = imag(amp_i)
wrdata model_ac_gain.txt amp_s_re amp_s_im amp_i_re amp_i_im
.endc
.end
