# Trim range, attempt 1: the schematic

The first resonator was simulated from its schematic, with estimated wire loads on X, node A and the trim middle nodes. The C1 and C2 banks are 4-bit binary cap_cmim banks scaled together, so that C1 = 2 C2 holds at every code. Each unit is two series capacitors of 2 Cu with an nMOS switch between them. The unit Cu against the fixed C0 was set inside the trim window, Cu/C0 between 0.0333 and 0.0348, so that sixteen codes span 32 to 48 MHz at tt with steps of at most 3.5%.

## Range

| Corner | Lowest (MHz) | Highest (MHz) | Largest step (%) |
|---|---|---|---|
| tt | 31.85 | 48.3 | 3.43 |
| slow_hot | 26.2 | 39.8 | 3.38 |
| slow_cold | 27.1 | 41.3 | 3.45 |
| fast_cold | 39.5 | 59.6 | 3.34 |

These are the trim bench's figures (AC run of the resonator with its loads at all 16 codes) in one clean-clone run of `.ci/run` on the schematic build (2026-12-20). The step row is met at every corner. trim_high is missed at slow_hot and slow_cold, and trim_low at fast_cold.

## Why the span cannot cover the RC corners

The centre frequency is 1/(2 pi R1 C1), so it follows the product of the rppd and cap_cmim corners. R*C is 0.80 of typical at fast_cold and 1.22 at slow_hot. To cover 32 to 48 MHz at every corner the bank would need to span 48/32 x 1.22/0.80 = 2.29:1. Sixteen binary codes whose largest step is 3.5% span at most 1.035^15 = 1.67:1 in the best case, and with the step taken against the lower frequency and the switch off-capacitance, which does not follow the capacitor corner, the usable span is 1.525:1. The span is therefore designed for tt, and the rows trim_low and trim_high stay unmet at the RC corners whatever the banks hold. A wider span is only possible with a larger step, which the trim_step row forbids.
