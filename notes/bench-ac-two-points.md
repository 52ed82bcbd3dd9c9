# Ratio bench with one frequency point

The first ratio bench swept `ac lin 2 5e6 20e6` to get exactly the two frequencies it reads. ngspice
wrote a single data row, and each `meas ... find ... at=` failed as out of interval, so the deck
printed its failure message and no figure. The sweep is now `ac lin 16 5e6 20e6`, whose 1 MHz
steps land on both frequencies.
