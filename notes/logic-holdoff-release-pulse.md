# MODE_HI dropped for four clocks after the hold-off

With CMP already high at the end of the hold-off (a reset while C-I is below the threshold),
MODE_HI fell for 0.4 us and rose again. The logic testbench showed it on the as_logic with
the reset synchroniser and the first hold-off: MODE_HI low for 4 clocks after the 128th clock,
then high once DEC had debounced, so a static input gave two MODE_HI edges. MODE_HI was
released as soon as the hold-off ended, while the debounce of DEC only starts there.

Fix: the hold-off counter runs on for one debounce (4 clocks) and MODE_HI is held high until
then. DEC is still held low for exactly 128 clocks. With CMP low MODE_HI now falls 132 clocks
after the reset's release instead of 128. The testbench checks both cases, with CMP high
(no MODE_HI edge through the hold-off's end) and with CMP low (the release time).

With the release dwell (notes/logic-envelope-chatter.md) the hold-off is one of MODE_HI's causes,
so with CMP low MODE_HI now falls 64 clocks after the hold-off ends. The logic testbench counts
199 clocks from the release of RST_N to the first fall (two synchroniser clocks, 132 of hold-off
and one debounce, 64 of dwell and the output register).
