# run: the clean-clone .ci/run of 007f5f8 (signoff run of signoff/alarmsense.toml and signoff/core.toml, 2026-12-22)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MODE_HI threshold, C-I with a 20 mV peak carrier, bisection to 0.25 dB, on the extracted core | at least -11, at most -7 | -8.5312 | dB | ss_cold | -9.2812 | -8.5312 | met on the schematic |
| MODE_LO at C-I = -3 dB with a 5 mV peak carrier (1 = correct) | at least 1 | 1 |  | tt carrier=0.005 | 1 | 1 | met on the schematic |
| MODE_HI at C-I = -15 dB with a 5 mV peak carrier (1 = correct) | at least 1 | 1 |  | tt carrier=0.005 | 1 | 1 | met on the schematic |
| Decision offset referred to the peak-detector outputs, mean and 3 sigma of mismatch, extracted core | at least -8, at most 8 | -3.8496 | mV | tt, 3sigma of 30 samples | -3.8496 | 3.7262 | met on the schematic |
| Carrier path (filter and Amp_S): gain at 5 MHz over gain at 20 MHz, schematic | at least 30 | 40.416 | dB | ss_cold | 40.416 | 44.164 | met on the schematic |
| MODE_HI settles, debounce included, after C-I steps -3 to -15 dB and back, 20 mV carrier | at most 20 | 3.151 | us | ss_cold carrier=0.02 | 2.351 | 3.151 | met on the schematic |
| Supply power of the whole macro, analog and logic, with signals applied | at most 2.5 | 1.703 | mW | tt | 1.703 | 1.703 | met on the schematic |
| Verilog-A model against transistors on the threshold, \|model - transistors\| | at most 0.5 | 0.2188 | dB | tt | 0.2188 | 0.2188 | met on the schematic |
| The threshold row read from the model fitted to this corner's block runs | at least -11, at most -7 | -8.7656 | dB | tt | -8.7656 | -8.7656 | met on the schematic |
| Whole channel with its logic: MODE_LO at -3 dB, MODE_HI at -15 dB, MODE_LO again, no chatter, 20 mV carrier, typical | at least 1 | 1 |  | tt carrier=0.02 | 1 | 1 | met on the schematic |
| The same main function at every corner | at least 1 | 1 |  | tt carrier=0.02 | 1 | 1 | met on the schematic |
| Least phase margin over every feedback loop of the macro (each common-mode feedback loop) | at least 45 | 54.575 | deg | tt | 54.575 | 56.164 | met on the schematic |
| Self-biased current reference reaches 90% of its final current after the supply ramps, worst of fast and slow ramps | at most 10 | 0.057957 | us | ss_cold | 0 | 0.057957 | met on the schematic |
| Self-checking bench of the mode-selection logic around the channel's model: mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| The logic through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.213 | ns | tt | 0.213 | 0.213 | met |
| Smallest carrier at which MODE_LO at -3 dB and MODE_HI at -15 dB are both correct | at most 2.5 | 3.7047 | mV | ff_hot | 3.3256 | 3.7047 | missed on the schematic (stretch) |
| C-I between MODE_HI rising and falling, 20 mV carrier | at least 0.5, at most 3 | 1.875 | dB | ss_cold | 1.6875 | 1.875 | met on the schematic (stretch) |
| Whole channel, 40 mV carrier at C-I = -10 dB: SAT_S, SAT_I and MODE_HI all high, the case in which only the flags can raise MODE_HI (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel, 20 mV carrier at C-I = -9 dB: SAT_S and SAT_I both low (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel with no signal, a 0.1 mV carrier, a lone 30 mV interferer and a 100 mV carrier, 30 to 40 us each: MODE_HI high with no edge after the first 10 us of each (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VSAT read as a PD-input amplitude, over the 250 mV level of the 20 mV carrier | at least 3 | 3.6896 | dB | ff_hot | 3.6896 | 4.0829 | met on the schematic |
| Hysteresis of each saturation comparator | at least 10 | 20.295 | mV | ss_cold | 20.295 | 27.243 | met on the schematic |
| Amp_I gain at 20 MHz through the TEST pair with TSEL high, less the signal pair's | at least -0.5, at most 0.5 | 0.01201 | dB | ff_hot | 0.01018 | 0.01201 | met on the schematic |
| Amp_I gain step while HYS is high | at least 1.2, at most 1.5 | 1.4157 | dB | ss_cold | 1.3443 | 1.4157 | met on the schematic |
| 3 sigma of the gain ratio at most 1 dB: filter and Amp_S at 5 MHz over Amp_I at 20 MHz, sigma of 30 mismatch samples | at most 0.333 | 0.225 | dB | tt, sigma of 30 samples | 0.225 | 0.225 | met on the schematic |
| Amp_S resting differential across its load string (XOP less XON), mean and 3 sigma of 30 mismatch samples | at least -100, at most 100 | -43.7 | mV | ss_cold, 3sigma of 30 samples | -43.7 | 37.861 | met on the schematic |
| Amp_I resting differential across its load string (XOP less XON), mean and 3 sigma of 30 mismatch samples | at least -100, at most 100 | -29.104 | mV | ss_cold, 3sigma of 30 samples | -29.104 | 16.36 | met on the schematic |
