* alarmsense tester bench: a 5 MHz tone in test mode gives MODE_LO
.include tester_fixture.sp
.param t_tm_on=16u t_tm_off=1
.param t_tone={t_tm_on + tm_wait}

* ---- signal inputs idle at 0.9 V through the fixture's 1 kOhm source ----------------
VSP   srcp   0  0.9
VSN   srcn   0  0.9
.param level=0.02 t_hold=18u t_judged=3u stop={t_tone + t_hold}

* ============================================================================
* stimulus: one tone after the TM wait, judged over its last t_judged
* ============================================================================
* MODE_HI falls only after 64 clear samples, so the tone is held until the detectors have
* settled and the release dwell has ended well before the judged window.
VA5   a5     0  PWL(0 0 {t_tone} 0 {t_tone + 1n} {level})
VA20  a20    0  0
VJDG  judge  0  PWL(0 0 {stop - t_judged} 0 {stop - t_judged + 1n} 1)

* ---- tester source ----------------------------------------------------------------
BTSIG tsig   0  V = v(a5) * sin(2*pi*5e6*time) + v(a20) * sin(2*pi*20e6*time)

.tran 1n {stop} 0 2n
.control
save v(a5) v(a20) v(judge) v(tm) v(tsel) v(cmp) v(sat_s) v(sat_i) v(mode_hi) v(to2) v(to1) v(to0) v(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata tester.txt v(a5) v(a20) v(judge) v(tm) v(tsel) v(cmp) v(sat_s) v(sat_i) v(mode_hi) v(to2) v(to1) v(to0) v(vdda)
.endc
.end
