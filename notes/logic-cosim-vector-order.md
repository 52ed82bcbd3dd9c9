# d_cosim read the wrong output bits

A wrapper with vector ports (input [6:0], output [5:0]) around as_logic held MODE_HI
at 0 even during reset. d_cosim maps a vector's bits most significant first, so the
clock landed on TM and MODE_HI was read from TEST_OUT[2].

Fix: modules that d_cosim loads have scalar ports only (as_logic apart from TEST_OUT,
which the benches do not read, and bench/threshold_top.sv).
