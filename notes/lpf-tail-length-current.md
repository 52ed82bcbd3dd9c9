# Ladder tails at L=2 ran high

The ladder tails were lengthened from L=1 to L=2 at the same W/L for matching. The ladder then
took 398 uA instead of 342 uA at tt, fp rose from 6.55 to 7.35 MHz and the attenuation from
15.3 MHz fell from 35.4 to 27.2 dB (lpf_ac, schematic). The tails mirror an L=1 diode in the bias
block, and at one gate voltage the L=2 device passes about 28 % more current per square than the
L=1 reference, so the copy ratio is not W/L. The tails are now W=2.9*units at L=2, which gives
342 uA and fp 6.55 MHz again. The copy ratio still moves a little with temperature, which takes
-0.15 dB of passband gain at ss_cold and adds 0.18 dB at ff_hot.
