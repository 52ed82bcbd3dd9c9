# MODE_HI pulse after each TM edge

With a 20 mV carrier at C-I = -3 dB on both input pairs, raising TM and dropping it again each
gave MODE_HI a pulse of about 5 us (tester_tm bench, `make tester STEP=tm`, extracted core,
other blocks schematic, commit ed33df3). The time from the TM edge to the last edge of MODE_HI
was 6.05 us at tt, 6.45 us at ss_cold and 5.55 us at ff_hot, the same within 1 ns for both edges.

A tt run that saved Amp_I's outputs and the held levels showed the cause. About 250 ns after
the TM edge TSEL moves, the pair being switched off stops at once (its feedback drains are
clamped), and the pair being switched on only starts once its tail reference VBPS has slewed
down from VDDA across XCSD, about 150 ns later. For that gap Amp_I's mirrors carry no current,
so both outputs rise together, the output common mode reaches 1.68 V and falls back to 0.70 V
before the common-mode loop recovers. The full-wave detector takes the common-mode step as
signal, HOLD_I jumps from 0.375 V to 0.91 V and needs about 5 us to bleed back under HOLD_S.
Amp_S never switches pairs in the channel, and its held level moved by 20 mV at most.

Each attempt was a tt run of the same bench on a copy of the run's netlist.

| Attempt | Change | MODE_HI settled after TM rise | HOLD_I peak |
|---|---|---|---|
| none | | 6.05 us | 0.915 V |
| 1 | TSEL driven by sky130_fd_sc_hd__buf_1 in place of buf_2 | 6.05 us | 0.915 V |
| 2 | XMSU, the pull-up of VBPS in the pair that is off, removed | 6.05 us | 0.915 V |
| 3 | XMSW and XMSU static, so the tail reference always runs and the clamps alone switch | 2.95 us | 0.602 V |

A weaker buffer only changes the edge by tens of picoseconds, far shorter than the 150 ns gap.
Without XMSU the diode XMSD still pulls VBPS to one threshold under VDDA, so the slew is nearly
the same. Attempt 3 halves the wait, but the pair that is off then keeps its two 20 uA
follower sources and its reference running into the clamps. Amp_S's dummy pair is always off,
so the estimate from those bias currents is about 90 uA, or 0.16 mW more at every corner, which
would move the power row (not run with the change). The circuit was left as it is.

Fix: the tester sequence waits 8 us after raising TM before the first tone, 1.5 us over the
longest wait at the three corners. The waits and the sequence are in doc/tester.md.
