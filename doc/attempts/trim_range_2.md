# Trim range, attempt 2: the drawn and extracted resonator

The resonator was drawn (`layout/resonator.py`) and its capacitance-only extraction replaced the schematic in every bench. The first drawing put 347 fF on X, 138 fF on node A and 23 fF on each trim middle node, which pulled the range at tt to 30.5 to 43.4 MHz. The layout was then reworked: each unit's switch and diodes sit under its own plates, each column of plates is strapped on TopMetal2, and the trunks keep their distance from other nets' plates. This cut X to about 315 fF, node A to about 107 fF and the middle nodes to 18.8 fF. The unit plates were redrawn at 6.69 um x 2^bit plus 0.91 um, because the small units came out up to 13% weaker than binary after extraction, and RQ was retuned against the extracted wiring.

## Range

| Corner | Lowest (MHz) | Highest (MHz) | Largest step (%) |
|---|---|---|---|
| tt | 31.90 | 48.10 | 3.44 |
| slow_hot | 26.00 | 39.33 | 3.45 |
| slow_cold | 26.73 | 40.58 | 3.49 |
| fast_cold | 39.52 | 59.17 | 3.32 |

These are the trim bench's figures on the extracted resonator in one clean-clone run of `.ci/run` (commit 79e118f, 2026-12-20). The range at tt is back on 32 to 48 MHz within 0.1 MHz, and the step row is met at every corner. trim_high is missed at slow_hot and slow_cold and trim_low at fast_cold, by the same margins as on the schematic.

The span analysis of the first attempt holds unchanged: R*C moves 0.80 to 1.22 times typical at the RC corners, and sixteen codes with steps of at most 3.5% span at most 1.525:1 against the 2.29:1 needed.
