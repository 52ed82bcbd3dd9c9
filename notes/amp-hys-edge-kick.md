# MODE_HI chattered at 5 mV and 85 C

In the step bench at ff_hot with a 5 mV carrier, MODE_HI fell on the return to -3 dB
and then rose and fell again every 1.6 us until the end of the run. Each edge of HYS on
the 20 um HYS switches kicked the degeneration string, and the peak detector held the
kick as signal, which at 5 mV was enough to flip CMP. The next DEC edge moved HYS again.

Fix: HYS reaches both pairs of as_amp through 200 kOhm and 1 pF, so its edges take about
200 ns. The same run then gave MODE_LO after 1.75 us and no further edge.
