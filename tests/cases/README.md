# Test cases

| File | What it holds | Made by |
|---|---|---|
| loop_codes_tt.txt | 800 codes (0 to 7, one a line) of the whole loop at tt, trim code 6, 40.2 MHz at -6 dBFS through 50 ohm, sampled at the falling clock edges after 64 settling clocks | the loop bench (`make typical`, which writes codes.txt in its run folder), on the first transistor build with KLU, trapezoidal integration and a 1 ns step ceiling; that run gave 41.1 dB and -3.0 dBFS. Copied here unchanged |

The DAC error bench drives the DAC with this record. It is the first build's own code stream, so it carries that loop's pile-up on codes 1 and 6 and never reaches codes 0 and 7.
