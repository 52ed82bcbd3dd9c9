# MODE_HI oscillated with no input

With the source at 0.9 V and no tone, MODE_HI toggled 67 times between 20 and 100 us at tt
(the idle stimulus held at no signal for 100 us, on the design before the idle flag). With
nothing on either detector CMP is decided by offset alone. Each HYS edge kicks HOLD_I, CMP
flips, DEC follows after the debounce and HYS moves again. The same loop runs at any carrier
far below the sensitivity: the first idle bench run gave 22 edges with no signal and 17 with
a 0.1 mV carrier.

Holding the last decision would not do, since a lone 20 MHz tone after a 5 MHz step would
then keep MODE_LO. A deliberate comparator offset towards HOLD_I would spend the offset
budget.

Fix: as_satdet gets a third comparator. IDLE is high while HOLD_S lies below VMIN, the hold
level of a replica detector whose two gates sit 5 uA x 1 kOhm above VPDB, so VMIN tracks the
rest level of HOLD_S over the corners. The comparator has a W=32 L=2 pair and about 1 mV of
hysteresis. as_logic sets its idle flag on the first high sample and clears it after the
debounce, and while it is set DEC, HYS and MODE_HI are held high. HYS is then steady, so the
loop has nothing to run on. The idle bench gave no MODE_HI edge and MODE_HI high in every
stretch at tt.
