# Power bench gave no figure

The first power run took 23 minutes for 30 us, most of it in the transistor-level logic
cells, and then printed nothing: its .meas lines read v(vdda), which the save list left
out, and the figures built on them failed.

Fix: the measures are taken in .control after the run, with v(vdda) saved. The run is
20 us long, and the average is taken from 15 to 20 us, after the 128-clock hold-off that
follows the reset.
