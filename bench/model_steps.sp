* ============================================================================
* model_steps.sp  channel driven by one tone in amplitude steps
* ============================================================================
* The including deck sets tone (Hz) and full (V, the last step). Each step holds
* for 4 us after a start of 16 us, and the tone is removed at the end so the
* droop of the hold nodes can be read.
.include ../ip/as_lpf3.spice
.include ../ip/as_channel.spice

VDDA  vdda  0 PWL(0 0 1u {vdd})
VDDD  vddd  0 PWL(0 0 1u {vdd})
VTSEL tsel  0 0
VGAIN gain  0 0
VHYS  hys_s 0 0
RHYS  hys_s hys 1k

* ---- amplitude steps, as fractions of full ----------------------------------------
.param ramp=20n
VSTEP level 0 PWL(0 0
+ {16u}         0     {16u+ramp}     0.02
+ {20u}         0.02  {20u+ramp}     0.05
+ {24u}         0.05  {24u+ramp}     0.1
+ {28u}         0.1   {28u+ramp}     0.15
+ {32u}         0.15  {32u+ramp}     0.2
+ {36u}         0.2   {36u+ramp}     0.3
+ {40u}         0.3   {40u+ramp}     0.45
+ {44u}         0.45  {44u+ramp}     0.7
+ {48u}         0.7   {48u+ramp}     1
+ {52u}         1     {52u+ramp}     0)

* ---- 1 kOhm differential source at 0.9 V; tester inputs idle ---------------------
BSP   srcp  0 V = 0.9 + 0.5 * {full} * v(level) * sin(2*pi*{tone}*time)
BSN   srcn  0 V = 0.9 - 0.5 * {full} * v(level) * sin(2*pi*{tone}*time)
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

.tran 1n 55u 0 1n
.control
save v(level) v(xch.fop) v(xch.fon) v(xch.asp) v(xch.asn) v(xch.aip) v(xch.ain) v(xch.hold_s) v(xch.hold_i) v(xch.xsat.vsat) v(xch.xsat.vmin)
run
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(level) v(xch.fop) v(xch.fon) v(xch.asp) v(xch.asn) v(xch.aip) v(xch.ain) v(xch.hold_s) v(xch.hold_i) v(xch.xsat.vsat) v(xch.xsat.vmin)
.endc
.end
