# run: the CI run (.ci/run) of a clean clone of commit ce44761 on 2026-12-22, signoff run signoff/alarmsense.toml and signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MODE_HI threshold, C-I with a 20 mV peak carrier, bisection to 0.25 dB, on the extracted core | at least -11, at most -7 | -8.7188 | dB | ss_cold | -9.2812 | -8.7188 | met on the schematic |
| MODE_LO at C-I = -3 dB with a 5 mV peak carrier (1 = correct) | at least 1 | 1 |  | tt carrier=0.005 | 1 | 1 | met on the schematic |
| MODE_HI at C-I = -15 dB with a 5 mV peak carrier (1 = correct) | at least 1 | 1 |  | tt carrier=0.005 | 1 | 1 | met on the schematic |
| Decision offset referred to the peak-detector outputs, mean and 3 sigma of mismatch, extracted core | at least -8, at most 8 | -3.8496 | mV | tt, 3sigma of 30 samples | -3.8496 | 3.7262 | met on the schematic |
| Carrier path (filter and Amp_S): gain at 5 MHz over gain at 20 MHz, schematic | at least 30 | 40.139 | dB | ss_cold | 40.139 | 43.966 | met on the schematic |
| MODE_HI settles, debounce included, after C-I steps -3 to -15 dB and back, 20 mV carrier | at most 20 | 3.1511 | us | ss_cold carrier=0.02 | 2.351 | 3.1511 | met on the schematic |
| Supply power of the whole macro, analog and logic, with signals applied | at most 2.5 | 1.6721 | mW | tt | 1.6721 | 1.6721 | met on the schematic |
| Verilog-A model against transistors on the threshold, \|model - transistors\| | at most 0.5 | 0.1562 | dB | tt | 0.1562 | 0.1562 | met on the schematic |
| The threshold row read from the model fitted to this corner's block runs | at least -11, at most -7 | -8.8906 | dB | tt | -8.8906 | -8.8906 | met on the schematic |
| Whole channel with its logic: MODE_LO at -3 dB, MODE_HI at -15 dB, MODE_LO again, no chatter, 20 mV carrier, typical | at least 1 | 1 |  | tt carrier=0.02 | 1 | 1 | met on the schematic |
| The same main function at every corner | at least 1 | 1 |  | tt carrier=0.02 | 1 | 1 | met on the schematic |
| Least phase margin over every feedback loop of the macro (each common-mode feedback loop) | at least 45 | 53.49 | deg | tt | 53.49 | 54.699 | met on the schematic |
| Self-biased current reference reaches 90% of its final current after the supply ramps, worst of fast and slow ramps | at most 10 | 0.19765 | us | ss_cold | 0 | 0.19765 | met on the schematic |
| Self-checking bench of the mode-selection logic around the channel's model: mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| The logic through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.213 | ns | tt | 0.213 | 0.213 | met |
| Smallest carrier at which MODE_LO at -3 dB and MODE_HI at -15 dB are both correct | at most 2.5 | 3.7047 | mV | ff_hot | 2.9854 | 3.7047 | missed on the schematic (stretch) |
| C-I between MODE_HI rising and falling, 20 mV carrier | at least 0.5, at most 3 | 1.875 | dB | tt | 1.6875 | 1.875 | met on the schematic (stretch) |
| Whole channel, 40 mV carrier at C-I = -10 dB: SAT_S, SAT_I and MODE_HI all high, the case in which only the flags can raise MODE_HI (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel, 20 mV carrier at C-I = -9 dB: SAT_S and SAT_I both low (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel with no signal, a 0.1 mV carrier, a lone 30 mV interferer and a 100 mV carrier, 30 to 40 us each: MODE_HI high with no edge after the first 10 us of each (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VSAT read as a PD-input amplitude, over the 250 mV level of the 20 mV carrier | at least 3 | 3.6344 | dB | ss_cold | 3.6344 | 3.8956 | met on the schematic |
| Hysteresis of each saturation comparator | at least 10 | 18.812 | mV | ss_cold | 18.812 | 27.367 | met on the schematic |
| Amp_I gain at 20 MHz through the TEST pair with TSEL high, less the signal pair's | at least -0.5, at most 0.5 | 0.01255 | dB | ff_hot | 0.01065 | 0.01255 | met on the schematic |
| Amp_I gain step while HYS is high | at least 1.2, at most 1.5 | 1.4155 | dB | ss_cold | 1.3476 | 1.4155 | met on the schematic |
| 3 sigma of the gain ratio at most 1 dB: filter and Amp_S at 5 MHz over Amp_I at 20 MHz, sigma of 30 mismatch samples | at most 0.333 | 0.19349 | dB | tt, sigma of 30 samples | 0.19349 | 0.19349 | met on the schematic |
