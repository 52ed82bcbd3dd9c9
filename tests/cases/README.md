# Measurement test cases

The tables here are written by `make_cases.py` in this folder (run it to remake them) and are
read by `tests/test_measure.py`. They have the layout of ngspice's wrdata output with
`wr_singlescale` and `wr_vecnames` set.

The flow_* files are short excerpts of OpenROAD and OpenSTA reports, written by hand in the
layout of the flow's own reports, and are read by `tests/test_flow.py`.
