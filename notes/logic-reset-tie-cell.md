# The kit netlist of the logic failed on a tie cell

After the reset synchroniser was added with a constant 1 at its first stage, `make all` stopped
in tools/netlist_spice.py: "pin LO of ... (sky130_fd_sc_hd__conb_1) is unconnected". Yosys's
hilomap put a conb_1 on the constant and used only its HI pin, and the converter rejects an
open pin.

Fix: the first stage takes RST_N itself as its data. It is high whenever that flop is out of
reset, so the function is the same, and the netlist needs no tie cell. `make all` then built
build/as_logic.spice with no conb_1.
