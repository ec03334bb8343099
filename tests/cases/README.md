# Test cases

| File | What it holds | Made by |
|---|---|---|
| loop_codes_tt.txt | 800 codes (0 to 7, one a line) of the whole loop at tt, trim code 6, 40.2 MHz at -6 dBFS through 50 ohm, sampled at the falling clock edges after 64 settling clocks | the loop bench (`make typical`, which writes codes.txt in its run folder), on the first transistor build with KLU, trapezoidal integration and a 1 ns step ceiling; that run gave 41.1 dB and -3.0 dBFS. Copied here unchanged |
| model_nominal.json | loop model parameters for tt at code 8: f0 40 MHz, q 40, R' 4.8 kohm, buffer gain 1.2 and 0.1 ns lag, thresholds every 80 mV, seven 5 uA cells, edges from 0.45 ns at 2 mV to 0.25 ns at 80 mV, input noise for -67.7 dBFS in 2 MHz, an input conductance of 7 Iu/VFS times the NRZ hold at f0 (0.900), and the design's dither weights of -13.3, -13.3, -6.7 and -6.7 mV on taps q1, q3, q4 and q6 (a high tap lowers the flash input) | written by hand from the plan's figures, so every run reads "not measured" |

The DAC error bench drives the DAC with loop_codes_tt.txt. It is the first build's own code stream, so it carries that loop's pile-up on codes 1 and 6 and never reaches codes 0 and 7.
