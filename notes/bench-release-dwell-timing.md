# Bench waits shorter than MODE_HI's release dwell

With the release dwell of as_logic, MODE_HI falls only after every cause has been clear for
64 samples, 6.4 us later than before. Two benches then judged MODE_HI before it could fall.

The tester's TM-edge bench (`tools/tester.py --step tm --corners tt,ss_cold,ff_hot` on 92d640c,
schematic with the extracted core) put the last MODE_HI edge 12.45 us after the TM edge at tt,
12.85 us at ss_cold and 11.95 us at ff_hot, against the sequence's wait of 8 us. CMP itself
still settles within 4.9 to 5.8 us, as before. The single tones were judged from 8 us after
the tone and each sweep level from 6 us, while a release from the idle flag now takes the
detectors' settling and 7.4 us more.

The threshold bench's falling trials lasted 80 clocks. In the falling run at tt
(`signoff sim signoff/alarmsense.toml threshold --corner tt` on the benches of 3282eb3),
HYS fell 1.4 to 4.2 us into each trial that ended in MODE_LO, and MODE_HI 7.8 to 10.6 us into
it. An 80-clock trial ends 8.0 us in, so two of these three trials would have read MODE_HI.

Fix: the tester waits 14 us after raising TM, holds each single tone for 18 us and each sweep
level for 17 us, and judges each single tone and each release over its last 3 us. The falling
threshold trials last 144 clocks, 64 more than the rising ones. The threshold stop is 170 us
(190 us in the model bench's transistor bisection), so that six trials that each end in a
restore still fit. The start wait of the search controllers is cut from 300 to 240 clocks,
about 4 us after MODE_HI's first release at 21.9 us, to win back part of the time.
