# MODE_HI oscillated with no input

With the source at 0.9 V and no tone, MODE_HI toggled 67 times between 20 and 100 us at tt
(the idle stimulus held at no signal for 100 us, on the design of the clean-clone run). With
nothing on either detector CMP is decided by offset alone. Each HYS edge kicks HOLD_I, CMP
flips, DEC follows after the debounce and HYS moves again. The same loop runs at any carrier
far below the sensitivity: the first idle bench run on that design gave 22 edges with no
signal and 17 with a 0.1 mV carrier.

Holding the last decision would not do, since a lone 20 MHz tone after a 5 MHz step would
then keep MODE_LO. A deliberate comparator offset towards HOLD_I would spend the offset
budget.

Fix: as_satdet gets a third comparator. IDLE is high while HOLD_S lies below VMIN, the hold
level of a replica detector whose two gates sit on a 7 mV tap above VPDB, so VMIN tracks the
rest level of HOLD_S over the corners. The comparator has a W=32 L=2 pair and about 1 mV of
hysteresis. as_logic set its idle flag on the first high sample and cleared it after the
debounce, and while it is set DEC, HYS and MODE_HI are held high. The flag now sets only after
16 high samples in a row, so that the envelope nulls of a small carrier pass
(notes/logic-envelope-chatter.md); with no signal IDLE is high without a break, so the flag still
sets inside the hold-off. HYS is then steady, so the
loop has nothing to run on.

The tap puts VMIN 5.65, 5.58 and 5.40 mV above the rest level at tt, ss_cold and ff_hot
(satdet bench). The idle bench then gave no MODE_HI edge and MODE_HI high in every stretch
at all three corners, and the 5 mV decisions stayed correct. The carrier floor, which is now
what the sensitivity bench finds, is listed in the README.

A 0.4 us RC filter in front of the comparator was tried, so that the ripple of HOLD_S would
not hold the flag near the floor. The floor was 3.63, 2.74 and 3.63 mV with it and 3.33,
2.99 and 3.70 mV without it (tt, ss_cold, ff_hot), no gain, so the filter was taken out.
The floor follows the mean of HOLD_S, and a lower tap would leave too little margin against
the offset of the comparator and the two detectors, so the sensitivity stretch row is
missed.

Over mismatch the floor moves. In make mismatch SEED=7 (doc/mismatch.md) 2 of 10 samples at
2.5 mV and tt decided MODE_LO at -3 dB, so their floor lay under 2.5 mV, while the nominal floor
is 3.3 mV. The margin of VMIN over the rest level at no signal (5.4 to 5.65 mV nominal) has not
been run over mismatch. A sample whose VMIN fell to the rest level would leave IDLE low with no
signal, and the idle row would then catch the oscillation again. A mismatch run of the idle
bench is the next check of this flag.
