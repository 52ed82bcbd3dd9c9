# SAT_I at ff_hot: a replica of Amp_I's steering path

Attempt 2 on the saturation_flags miss at ff_hot. VSAT's shift current was taken through a
copy of Amp_I's limit path instead of one PMOS copy of the switch unit: an XMSR-like source
and switch, an XMSD-like diode, one 20 uA follower source, one finger of the L=0.25 output
mirror under a cascode at a copy of the amplifier's gate bias, and a PMOS mirror into 0.78 of
four times a side of the res_high_po_2p85 load. A cascoded copy took the current back out of
VPDB. The first cut used a quarter-width feedback device (W=0.63), which fell into another
model bin and gave 11 uA instead of 20 uA, so every copy kept the amplifier's finger width.

The satdet bench (`signoff sim signoff/alarmsense.toml satdet`, schematic) gave the figures
below, with the string set so that VSAT at tt matched the old one. HOLD_I is Amp_I's held
level at 40 mV and C-I = -10 dB.

| Corner | HOLD_I - VSAT | vsat_margin |
|---|---|---|
| tt | 27.9 mV | 4.17 dB |
| ss_cold | 65.9 mV | 3.30 dB |
| ff_hot | -1.0 mV | 4.57 dB |

The replica did not help, because Amp_I does not limit at its steered current. In a slow
300 mV test the mirror gate of the loud side rose to 1.06 V at ss_cold, that side's output
fell to 77 mV, and the quiet side was set by its loads and the common-mode loop. The limited
swing was 946, 950 and 933 mV differential at ss_cold, tt and ff_hot, and 931, 926 and
890 mV at 20 MHz, nearly constant, while any steered current times R rises by 11 % from
ss_cold to ff_hot. The design went back to the single PMOS copy.
