# alarmsense

alarmsense is an interference detector hard macro on SKY130 for the I path of a 2.3 to 2.7 GHz
direct-conversion broadband receiver. It sits at the mixer output, compares the wanted carrier
with the adjacent-channel interferer by signal distinction, and raises MODE_HI when C-I falls
below -9 dB, which switches the mixer to its high-linearity mode.

The carrier path is a third-order elliptic gm-C low-pass followed by Amp_S. The interference path
is Amp_I alone. Both amplifiers are one degenerated circuit that differs only in its count of
res_high_po load units, so their gain ratio is a resistor ratio. Each drives a full-wave
source-follower peak detector, and a preamplifier with a CMOS Schmitt trigger compares the two
held levels. A saturation detector forces MODE_HI when either amplifier limits. The logic
debounces the decision on a 10 MHz clock, applies hysteresis through Amp_I's gain, and selects
the tester inputs.

```
 INP,INN ─||─┬─ as_lpf3 (7 gm cells, TEST pair) ─ Amp_S (as_amp) ─||─┐   as_core
 TEST_INP,N ─┤                                                     ├─ PD_S ─┐
             └──────────────────── Amp_I (as_amp, HYS) ────────────||─┤        ├─ as_preamp ─ as_schmitt ─ CMP
                                                                    └─ PD_I ─┘
 as_bias     start-up, constant-gm current (ladder), Vgs/R current (amplifiers, bleeds, comparators), VBIN, VPDB
 as_satdet   replica follower sets VSAT; two comparators give SAT_S and SAT_I
 as_logic    synchronisers, debounce, SAT flags, MODE_HI, HYS, TSEL, TEST_OUT
```

## 1. Pins

The macro has the pins below. Amplitudes are peak differential, of the source's open-circuit
voltage.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | I-path mixer output, 1 kOhm differential source at 0.9 V common mode |
| TEST_INP, TEST_INN | input | tester input, taken by both paths while TM is high |
| CLK | input | 10 MHz clock |
| RST_N | input | asynchronous reset, active low |
| TM | input | test mode |
| Q_HI | input | Q-path decision, ORed into MODE_HI |
| MODE_HI | output | high selects the mixer's high-linearity mode |
| TEST_OUT[2:0] | output | SAT_I, SAT_S and CMP, synchronised, while TM is high; else 0 |
| VDDA, VDDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh clone.

| Command | What it does |
|---|---|
| `make typ` | builds the logic for the benches and runs the whole channel at the typical corner, with a 5 MHz carrier and a 20 MHz interferer stepping C-I through -3, -15 and -3 dB |
| `make check` | runs the measurement tests, then `signoff run signoff/alarmsense.toml` over every corner |

`make corners`, `make mismatch`, `make core`, `make model`, `make tester` and `make datasheet`
are not built yet. They stop with an error that says so, and each is listed in signoff/pending.

The tools below must be on PATH. They come with the chip machine image, and `.ci/run` checks
for each of them and stops if one is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus's libvvp | every bench |
| Icarus Verilog 13 | the logic in the benches |
| Yosys with read_slang | the logic as kit cells for the power bench |
| SKY130 (sky130A) under $PDK_ROOT | device models and standard cells |
| Python 3 with pytest | measurements and their tests |

`signoff run` ends in SIGNOFF OPEN while rows stand in signoff/pending; nothing here is signed
off until it ends in SIGNOFF PASS.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit per block; as_channel.spice is the analog top, alarmsense.spice the macro |
| rtl/ | as_logic.sv, the mode logic |
| bench/ | ngspice decks, and the bisection controller for the threshold bench |
| measure/ | Python that reads the decks' output and prints figures |
| tests/ | tests of measure/, their cases, and planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review |
| notes/ | one note per design failure, with its cause and fix |
| tools/ | the converter from the synthesised logic to SPICE |
