# Measurement test cases

The tables here are written by `make_cases.py` in this folder (run it to remake them) and are
read by `tests/test_measure.py`. They have the layout of ngspice's wrdata output with
`wr_singlescale` and `wr_vecnames` set.
