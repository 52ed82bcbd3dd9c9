* ============================================================================
* tester_fixture.sp  test mode: TM pin, tester source and logic
* ============================================================================
* The including deck sets t_tm_on and t_tm_off and drives tsig, the open-circuit
* differential voltage of the tester source.
.include channel_fixture.sp

* ---- tester source ----------------------------------------------------------------
* channel_fixture.sp ties TEST_INP and TEST_INN to 0.9 V through 500 Ohm each. The tone is
* injected as that source's Norton current, so the inputs see a 1 kOhm differential source
* at 0.9 V common mode carrying v(tsig).
BTP   0      test_inp  I = 0.5 * v(tsig) / 500
BTN   0      test_inn  I = -0.5 * v(tsig) / 500

* ---- TM pin ---------------------------------------------------------------------
VTM   tm_s   0  PWL(0 0 {t_tm_on} 0 {t_tm_on + 1n} {vdd} {t_tm_off} {vdd} {t_tm_off + 1n} 0)
RTM   tm_s   tm 1k
CTM   tm     0  5f

* ---- mode logic -------------------------------------------------------------------
VTIE  tie    0  0
AQHI  [tie] [d_q_hi] to_logic
ATM   [tm]  [d_tm]   to_logic
ALOG  [d_clk d_rst_n d_cmp d_sat_s d_sat_i d_idle d_q_hi d_tm] [d_mode_hi d_hys d_tsel d_gain d_to3 d_to2 d_to1 d_to0] logic
ATO   [d_to2 d_to1 d_to0] [to2 to1 to0] from_logic
CTO2  to2    0  50f
CTO1  to1    0  50f
CTO0  to0    0  50f
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/as_logic.vvp"]

* ---- tester timing ----------------------------------------------------------------
* The step decks apply their tone tm_wait after TM rises, because each TM edge kicks the
* detectors and CMP and MODE_HI move for some microseconds after it (make tester STEP=tm).
* MODE_HI's pulse includes the 6.4 us release dwell and ends at most 12.9 us after the edge
* over the three corners, so the wait is 14 us.
.param tm_wait=14u
