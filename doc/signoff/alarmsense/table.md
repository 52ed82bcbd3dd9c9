# run: the clean-clone .ci/run of 318ab5e (signoff run of signoff/alarmsense.toml and signoff/core.toml, 2026-12-23)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| MODE_HI threshold, C-I with a 20 mV peak carrier, bisection to 0.25 dB, on the extracted core | at least -11, at most -7 | -8.5312 | dB | ss_cold | -9.2812 | -8.5312 | met on the schematic |
| MODE_LO at C-I = -3 dB with a 5 mV peak carrier (1 = correct) | at least 1 | 1 |  | tt carrier=0.005 | 1 | 1 | met on the schematic |
| MODE_HI at C-I = -15 dB with a 5 mV peak carrier (1 = correct) | at least 1 | 1 |  | tt carrier=0.005 | 1 | 1 | met on the schematic |
| Decision offset referred to the peak-detector outputs, mean and 3 sigma of mismatch, extracted core | at least -8, at most 8 | -3.8496 | mV | tt, 3sigma of 30 samples | -3.8496 | 3.7262 | met on the schematic |
| Carrier path (filter and Amp_S): gain at 5 MHz over gain at 20 MHz, schematic | at least 30 | 40.7 | dB | ss_cold | 40.7 | 44.643 | met on the schematic |
| MODE_HI settles, debounce included, after C-I steps -3 to -15 dB and back, 20 mV carrier | at most 20 | 9.5509 | us | ss_cold carrier=0.02 | 8.7511 | 9.5509 | met on the schematic |
| Supply power of the whole macro, analog and logic, with signals applied | at most 2.5 | 1.7075 | mW | tt | 1.7075 | 1.7075 | met on the schematic |
| Verilog-A model against transistors on the threshold, \|model - transistors\| | at most 0.5 | 0.2188 | dB | tt | 0.2188 | 0.2188 | met on the schematic |
| The threshold row read from the model fitted to this corner's block runs | at least -11, at most -7 | -8.7656 | dB | tt | -8.7656 | -8.7656 | met on the schematic |
| Whole channel with its logic: MODE_LO at -3 dB, MODE_HI at -15 dB, MODE_LO again, no chatter, 20 mV carrier, typical | at least 1 | 1 |  | tt carrier=0.02 | 1 | 1 | met on the schematic |
| The same main function at every corner | at least 1 | 1 |  | tt carrier=0.02 | 1 | 1 | met on the schematic |
| Least phase margin over every feedback loop of the macro (each common-mode feedback loop) | at least 45 | 54.572 | deg | tt | 54.572 | 56.155 | met on the schematic |
| Self-biased current reference reaches 90% of its final current after the supply ramps, worst of fast and slow ramps | at most 10 | 0.057957 | us | ss_cold | 0 | 0.057957 | met on the schematic |
| Self-checking bench of the mode-selection logic around the channel's model: mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| The logic through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2121 | ns | tt | 0.2121 | 0.2121 | met |
| Smallest carrier at which MODE_LO at -3 dB and MODE_HI at -15 dB are both correct | at most 2.5 | 0.9306 | mV | ff_hot | 0.631 | 0.9306 | met on the schematic (stretch) |
| C-I between MODE_HI rising and falling, 20 mV carrier | at least 0.5, at most 3 | 1.875 | dB | ss_cold | 1.6875 | 1.875 | met on the schematic (stretch) |
| Whole channel, 40 mV carrier at C-I = -10 dB: SAT_S, SAT_I and MODE_HI all high, the case in which only the flags can raise MODE_HI (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel, 20 mV carrier at C-I = -9 dB: SAT_S and SAT_I both low (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel with no signal, a 0.1 mV carrier, a lone 30 mV interferer and a 100 mV carrier, 30 to 40 us each: MODE_HI high with no edge after the first 10 us of each (1 = correct) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| VSAT read as a PD-input amplitude, over the 250 mV level of the 20 mV carrier | at least 3 | 3.6897 | dB | ff_hot | 3.6897 | 4.0831 | met on the schematic |
| Hysteresis of each saturation comparator | at least 10 | 20.298 | mV | ss_cold | 20.298 | 27.24 | met on the schematic |
| Amp_I gain at 20 MHz through the TEST pair with TSEL high, less the signal pair's | at least -0.5, at most 0.5 | 0.01182 | dB | ff_hot | 0.00984 | 0.01182 | met on the schematic |
| Amp_I gain step while HYS is high | at least 1.2, at most 1.5 | 1.4148 | dB | ss_cold | 1.3407 | 1.4148 | met on the schematic |
| Amp_S gain at 5 MHz with GAIN high, less its gain with GAIN low | at least 12, at most 14 | 12.097 | dB | ff_hot | 12.097 | 13.782 | met on the schematic |
| Amp_I gain at 20 MHz with GAIN high, less its gain with GAIN low | at least 12, at most 14 | 12.087 | dB | ff_hot | 12.087 | 13.752 | met on the schematic |
| Amp_I gain step while HYS is high, with GAIN high | at least 1.2, at most 1.5 | 1.4185 | dB | ss_cold | 1.3364 | 1.4185 | met on the schematic |
| 3 sigma of the gain ratio at most 1 dB: filter and Amp_S at 5 MHz over Amp_I at 20 MHz, sigma of 30 mismatch samples | at most 0.333 | 0.21138 | dB | tt, sigma of 30 samples | 0.21138 | 0.21138 | met on the schematic |
| Amp_S resting differential across its load string (XOP less XON), mean and 3 sigma of 30 mismatch samples | at least -100, at most 100 | -34.76 | mV | ss_cold, 3sigma of 30 samples | -34.76 | 21.499 | met on the schematic |
| Amp_I resting differential across its load string (XOP less XON), mean and 3 sigma of 30 mismatch samples | at least -100, at most 100 | -24.167 | mV | ss_cold, 3sigma of 30 samples | -24.167 | 14.511 | met on the schematic |
