# A threshold run read the wrong channel netlist

A threshold run meant to try nu_s = 520 from a copy of the project gave exactly the
figures of the project itself (nu_s = 494). ngspice did not resolve the fixture's
`.include ../ip/as_channel.spice` against the fixture's own folder: it took a folder of
an earlier include, and so read the project's as_channel.spice instead of the copy's.
Sign-off reads a deck's includes itself, so deck benches were not affected; the command
benches hand their decks to ngspice directly.

Fix: measure/ngspice.py reads every relative include in, from the folder of the file
that names it, before ngspice sees the deck (tested in tests/test_measure.py). The run
with nu_s = 520 was then repeated from the copy.
