# Trim range, attempt 3: shorter trim middle nodes and retuned banks

The third attempt was a layout round on the drawn resonator. The trim switches were turned so that both middle nodes of a unit leave towards its plates, which cut the average middle node from 18.8 to 15.6 fF (23.0 fF at most), and the banks were retuned against the new extraction. X, node A and the outputs kept their wiring.

## Range

| Corner | Lowest (MHz) | Highest (MHz) |
|---|---|---|
| slow_hot | 26.02 | 39.40 |
| slow_cold | 26.75 | 40.63 |
| fast_cold | 39.56 | |

These are the trim bench's figures in one whole run of `signoff/resonator.toml` on that layout (2026-12-20). The highest centre rose by 0.05 to 0.07 MHz at the slow corners and the lowest by 0.04 MHz at fast_cold, which leaves both rows missed by nearly the same margins. The smallest |Q| over the codes fell from 39.5 to 37.4 at tt, so the round was not merged.

The span analysis of the first attempt still holds: less wiring on the middle nodes moves the span by a few hundredths of a megahertz, while the RC corners call for 2.29:1 against the 1.525:1 that sixteen codes with steps of at most 3.5% can give. trim_low and trim_high are therefore recorded as out of reach at the RC corners, with the span designed for tt.
