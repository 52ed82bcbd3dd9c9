* alarmsense rejection bench: carrier path gain at 5 and 20 MHz
.include ../ip/as_lpf3.spice
.include ../ip/as_channel.spice

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VLOW  low   0 0

* ---- 1 kOhm differential source at 0.9 V --------------------------------------
VSP   srcp  0 DC 0.9 AC 0.5
VSN   srcn  0 DC 0.9 AC 0.5 180
RSP   srcp  inp 500
RSN   srcn  inn 500
VTCM  tcm   0 0.9
RTP   tcm   test_inp 500
RTN   tcm   test_inn 500

* ---- whole channel, so the filter and Amp_S carry their real loads ------------------
XCH   inp inn test_inp test_inn low low low cmp sat_s sat_i idle vdda vddd 0 as_channel
XLD1  cmp   0 0 vddd vddd lcmp  sky130_fd_sc_hd__buf_2
XLD2  sat_s 0 0 vddd vddd lsats sky130_fd_sc_hd__buf_2
XLD3  sat_i 0 0 vddd vddd lsati sky130_fd_sc_hd__buf_2
XLD4  idle  0 0 vddd vddd lidle sky130_fd_sc_hd__buf_2

.control
save v(xch.fop) v(xch.fon) v(xch.asp) v(xch.asn)
ac dec 40 100k 100meg
let lpf_db  = db(v(xch.fop) - v(xch.fon))
let path_db = db(v(xch.asp) - v(xch.asn))
set wr_singlescale
set wr_vecnames
wrdata rejection.txt lpf_db path_db
.endc
.end
