* alarmsense tester bench: carrier sweep, each level released from MODE_HI
.include tester_fixture.sp
.param t_tm_on=16u t_tm_off=1
.param t_tone={t_tm_on + tm_wait}

* ---- signal inputs idle at 0.9 V through the fixture's 1 kOhm source ----------------
VSP   srcp   0  0.9
VSN   srcn   0  0.9
.param set_tone=0.02 t_set=7u t_release=17u t_level={t_set + t_release}
.param set_judged=2u release_judged=3u
.param stop={t_tone + 8*t_level}

* ============================================================================
* stimulus: a 20 MHz set, then the 5 MHz level, for each of 8 levels
* ============================================================================
* Each set and each release is judged over its last set_judged or release_judged. MODE_HI
* falls only after 64 clear samples, so each level is held long enough for the detectors to
* settle from the set and for that dwell to end before the judged window.
VLEV  lev    0  PWL(0 2.5m
+      {t_tone + 1*t_level} 2.5m {t_tone + 1*t_level + 1n} 3m
+      {t_tone + 2*t_level} 3m {t_tone + 2*t_level + 1n} 3.5m
+      {t_tone + 3*t_level} 3.5m {t_tone + 3*t_level + 1n} 4m
+      {t_tone + 4*t_level} 4m {t_tone + 4*t_level + 1n} 4.5m
+      {t_tone + 5*t_level} 4.5m {t_tone + 5*t_level + 1n} 5m
+      {t_tone + 6*t_level} 5m {t_tone + 6*t_level + 1n} 7m
+      {t_tone + 7*t_level} 7m {t_tone + 7*t_level + 1n} 10m)
VA20  a20    0  PULSE(0 {set_tone} {t_tone} 1n 1n {t_set - 2n} {t_level})
VG5   g5     0  PULSE(0 1 {t_tone + t_set} 1n 1n {t_level - t_set - 2n} {t_level})
BA5   a5     0  V = v(lev) * v(g5)
VJS   js     0  PULSE(0 1 {t_tone + t_set - set_judged} 1n 1n {set_judged - 4n} {t_level})
VJR   jr     0  PULSE(0 1 {t_tone + t_level - release_judged} 1n 1n {release_judged - 4n} {t_level})
BJDG  judge  0  V = v(js) + v(jr)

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
