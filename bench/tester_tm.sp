* alarmsense tester bench: the wait after each TM edge
.include tester_fixture.sp
.param carrier=0.02 t_tm_on=20u t_tm_off=40u

* ============================================================================
* stimulus: the same tones on both input pairs, C-I = -3 dB
* ============================================================================
BSIG  sig    0  V = {carrier} * (sin(2*pi*5e6*time) + pow(10, 3/20) * sin(2*pi*20e6*time))
BTSIG tsig   0  V = v(sig)
BSP   srcp   0  V = 0.9 + 0.5 * v(sig)
BSN   srcn   0  V = 0.9 - 0.5 * v(sig)

.tran 1n 60u 0 2n
.control
save v(tm) v(tsel) v(cmp) v(mode_hi) v(to2) v(to1) v(to0) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata tester.txt v(tm) v(tsel) v(cmp) v(mode_hi) v(to2) v(to1) v(to0) v(vdda)
.endc
.end
