# Putlock-Band

Putlock-Band is the IF digitizer of a low-IF receiver on IHP SG13G2. It is a second-order continuous-time bandpass delta-sigma modulator clocked at 160 MS/s, with its noise notch at fs/4 = 40 MHz, a 2 MHz channel (OSR 40) and 8-level codes. The loop filter is a self-biased pseudo-differential inverter resonator with 4-bit trim banks, a shaped pseudo-random dither at the flash input keeps weak tones from sinking into the idle codes, and a test mode lets a production tester find the centre-frequency trim from an edge count. A Python model of errors and noise, whose every parameter comes from block runs at the same corner and sample, gives SNDR, dynamic range and IM3.

```
 INP/INN ─Rin─sw─┬──────────────────────────────┐
                 X   resonator (one half)       │
                 ├─ R2 ∥ C2 ─ OUT               │      buffer               flash
                 ├─ C1 ─ A ─ R1 ∥ RQ ─ OUT'     ├─OUT─► 2 inverter stages ─► rppd ladder,
                 │  inverter X→OUT, AC-coupled  │      AC-coupled, biased    7 x (StrongARM + SR) ─► D[6:0]
                 │  gates, CM from triode stack │      from IREF                   │   D[3] = MSB        │
                 │  TEST: RT ∥ R1, sw open      │        ▲ 4 taps, 25/12 fF       ▼                     │
                 │  C1, C2: 4-bit banks         │      dither: 7-stage register   edge_counter (SV)    │
                 A+/A- ◄── DAC: 7 cascoded pMOS cells of 5 uA, NRZ, dummy load in TEST ◄──────────────┘
 (OUT' is the opposite half's output; the dither register shifts on CLK's falling edge)
```

## Dither

At small inputs the loop idles in codes 3 and 4, with the flash input swinging about the middle threshold by the response to half a DAC step. A tone whose own swing at the flash input stays inside that margin changes no decision, so without help the loop loses tones under about -45 dBFS. A pseudo-random dither at the flash input breaks the idle pattern. The loop shapes it like quantization error, and its taps shape it once more by (1 + z^-2), which puts a null at fs/4.

| Part | Design |
|---|---|
| Generator (`ip/dither.spice`) | seven true single-phase flip-flops on CLK's falling edge, q1 <- q6 xor q7 xor (q1 to q6 all low), period 128 from any start; TEST empties the register, so test mode runs without dither |
| Taps | q1 and q3 (b[n] and b[n-2]) with weight 2, q4 and q6 (b[n-3] and b[n-5]) with weight 1; true levels to the P-side buffer, inverted to the N-side |
| Injection | MIM capacitors of about 25 and 12 fF from each tap into the AC-coupled gate of the buffer's second-stage load, so a high tap lowers QP - QN |
| Cost | 106 transistors, about 25 uW at tt, about 15% more CPU time per whole-IP clock (scratch runs of the first cut) |

The model bench measures each tap's weight at the flash input at every corner and sample (Results), and the model adds the same sequence to the flash input.

## Results

SNDR, dynamic range and IM3 are the specification's rows that come from the model, at each corner's own trimmed code; every other figure comes from transistors, with the resonator simulated from its extracted layout (Magic, capacitance only, fingers merged) and every other block from its schematic with estimated wire loads. The figures below are those of one clean-clone run of `.ci/run` (commit 57f4671, 2026-12-21, 8 cores, 30 minutes, nothing else running), except where a row names another run.

| Figure | Source | Specification | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 2 MHz around the trimmed centre (dB) | model | at least 50 | 52.43 | **44.90** | **48.80** | 53.42 |
| Dynamic range (dB) | model | at least 53 | 56.88 | 53.66 | 55.10 | 55.17 |
| IM3, two tones of -12 dBFS, worst of three mismatch samples (dBc) | model | at most -46 | -56.46 | -48.49 | -48.56 | -60.66 |
| Test-mode frequency, model against COUNT (%) | model and transistors | at most 2 | 0.15 | 0.016 | 0.31 | 0.61 |
| Tester's code, COUNT (MHz) | transistors | | 6, 129 (40.31) | 0, 128 (40.00) | 0, 131 (40.94) | 15, 127 (39.69) |
| Loop SNDR, 800 samples, reltol 1e-3 (dB) | transistors | at least 44 at tt | 48.80 | | | |
| Loop tone for a -6 dBFS input (dBFS) | transistors | -7.5 to -4.5 | -5.98 | -7.15 | -6.75 | -4.98 |
| Weak tone, -40 dBFS 0.4 MHz above the centre: tone (dBFS), SNDR (dB) | transistors | | | -41.34, 11.1 | | |
| Power (mW) | transistors | at most 4.5 at tt | 3.79 | 2.91 | 2.43 | 4.69 |
| Trimmed code and centre (MHz) | extracted resonator | | 6, 39.98 | 0, 39.34 | 0, 40.58 | 14, 40.42 |
| Trim range over 16 codes (MHz) | extracted resonator | 32 to 48 covered | 31.90 to 48.10 | **26.02 to 39.34** | **26.74 to 40.58** | **39.54 to 59.20** |
| Largest trim step (%) | extracted resonator | at most 3.5 | 3.40 | 3.42 | 3.47 | 3.32 |
| Resonator CM error (mV) | extracted resonator | at most 40 | 4.9 | 2.4 | 5.3 | 10.0 |
| CM loop phase margin (deg) | extracted resonator | at least 45 | 113 | 151 | 149 | 103 |
| CM start-up after VDD at 90%, 1 us supply ramp (ns) | extracted resonator | at most 500 | 7 | 35 | 131 | 0 |
| Outer comparator offset sigma, 30 seeds, running state (mV) | schematic | at most 10 | 8.94 | 8.05 | 8.92 | 9.28 |
| Loop delay, buffer lag plus clock to DAC current (ns) | transistors | at most 0.6 (project row) | 0.46 | **0.75** | **0.71** | 0.30 |
| Largest running threshold error (mV) | transistors | at most 10 (project row) | **27.5** | **32.4** | **36.6** | **61.9** |
| DAC error alone, in band (dBFS per bin) | schematic | at most -75 (project row) | -82.7 | | | |
| DAC cell spread, mean of 30 seeds (%) | schematic | at most 1 (project row) | 0.43 | 0.38 | 0.51 | 0.51 |
| Model: Q at the trimmed code | extracted resonator | | -3402 | 20.9 | 96.1 | -35.8 |
| Model: A-to-OUT scale R' (kohm) | extracted resonator | | 3.46 | 3.74 | 3.73 | 3.14 |
| Model: loop coefficient k | transistors | 0.7 to 0.85 (plan) | **0.62** | **0.52** | **0.55** | 0.75 |
| Model: loop delay and edge spread (ns, ps rms) | transistors | fixed, at most 10 ps (plan) | 0.45, **47** | 0.73, **81** | 0.68, **124** | 0.25, **36** |
| Model: input noise in 2 MHz, an estimate from .noise (dBFS) | transistors | at most -66 (plan) | **-65.7** | **-64.5** | -66.1 | -67.2 |
| Model: dither at the flash input, four taps alike (mV) | transistors | | 40.6 | 35.2 | 36.9 | 46.6 |

The weak-tone row is a scratch run of `make weaktone` on this build (vntol 1e-5 and abstol 1e-10). The same run before the dither gave -53.0 dBFS and an SNDR of -2.1 dB.

On a 10 ns supply ramp the common mode settles later, beyond 500 ns at slow_cold (509 ns, a scratch run of the start-up bench on this build with the ramp of VDD and IREF shortened to 10 ns), because the inverters' bias comes up only well after the supply.

Bold figures miss their limit. Rows that are not met, and every part that is not built, are listed in `signoff/pending`, which CI prints.

The whole-IP figures in CI run at reltol 1e-3 and trtol 14 (Simulator settings, below), where the loop's SNDR is a lower bound. The converged records (`make converged`, reltol 5e-4 and trtol 7) are the transistor loop's SNDR:

| Corner, code, tone | reltol 1e-3, trtol 14 (CI) | reltol 5e-4, trtol 7 (make converged) |
|---|---|---|
| tt, code 6, 40.2 MHz | 48.80 dB, -5.98 dBFS | 52.68 dB, -5.97 dBFS |
| slow_cold, code 0, 40.6 MHz | | 47.98 dB, -6.75 dBFS |

The records at reltol 5e-4 are scratch runs of `make compare` on this build (gear, KLU, vntol 1e-5 and abstol 1e-10, 1 ns ceiling). reltol 5e-4 was chosen on the build before the dither, where the tt record gave 51.88, 53.29 and 52.10 dB at reltol 5e-4, 1e-4 and 5e-5, within the scatter of one record, and the slow_cold record at reltol 1e-4 stopped at a rising clock edge (Design failures, Whole IP).

The model was checked against these records on the same corner, code and tone (`make compare`): the transistor SNDR must lie within the spread of 20 model records of the same length.

| Corner, code, tone | Transistors (dB) | Model, mean of 20 records (dB) | Model, spread (dB) | Tone, transistors and model (dBFS) |
|---|---|---|---|---|
| tt, code 6, 40.2 MHz | 52.68 (reltol 5e-4) | 51.45 | 48.30 to 54.95 | -5.97, -5.90 |
| slow_cold, code 0, 40.6 MHz | 47.98 (reltol 5e-4) | 48.37 | 44.48 to 51.74 | -6.75, -6.75 |

The model's parameters are those of the model bench's nominal runs in the same `make compare` runs, with the dither's measured tap weights. Both transistor records lie within the model's spread.

The resonator is drawn by `layout/resonator.py` from the kit's PCells, on a core of 88,987 um2 (167.2 x 532.1 um). Both configurations simulate its extracted netlist, and the schematic carries no estimated wire loads of its own any more. Magic writes every finger of a drawn transistor as its own device (577 against the schematic's 215), so `make` merges the fingers of each transistor into one device of m fingers (`layout/merge_fingers.py`), keeping every wiring capacitor. signoff takes such a netlist only if it matches the schematic and holds at least half of Magic's capacitance. The drawn wiring still puts about 310 fF on each X node, about 105 fF on each node A and 19 fF on the average trim middle node (Magic's extraction), and the extracted resonator's |Q| is lower than the schematic's (see `signoff/pending`).

![Resonator layout](doc/resonator_layout.png)

## Model

The model (`model/`) integrates the continuous-time loop exactly between events. The resonator is the second-order section Z_A(s) = -R' w0 s / (s^2 + w0 s / q + w0^2) from the differential DAC current at node A to the resonator output, with f0, q and R' fitted at the trimmed code. The input enters as its equivalent current at node A, measured at the centre from the AC run of the input path. The comparators decide at each rising clock edge on G (v - a3 v^3) of the resonator output taken one buffer lag earlier, plus the dither with its measured tap weights, against their own seven measured thresholds, and each cell of the DAC steps by its own measured current at its own time: the clock-to-DAC delay that the edge deck measured at that comparator's overdrive, plus the resonator's excess phase at f0 as a delay. The loop coefficient k = G R' 2 Iu / Dq is not a parameter, but follows from the measured parts. The input noise is an estimate from .noise of the resonator, Rin, DAC and buffers, injected as seeded white noise.

| Row | Figure | Definition |
|---|---|---|
| sndr | model.sndr_db | -6 dBFS tone one bin above f0 + 0.2 MHz, 2^16 samples, 2 MHz around f0, Hann window |
| dr | model.dr_db | input-level sweep; the largest level the loop holds minus the level at which SNDR, going down the sweep, first falls to 0 dB, interpolated between the two levels around it (1 dB apart); a level whose tone is lost puts it at the level above |
| im3 | model.im3_dbc | two tones of -12 dBFS, 0.4 MHz apart about f0, on each of three mismatch samples; the larger third-order product against the tones |
| testmode_agreement | testmode.freq_error_pct | the model's test-mode frequency at the tester's code against the transistors' COUNT |

The model bench (`model/bench.py`, bench `model`) runs the block decks of its corner and sample, writes `params.json` and prints every parameter with the deck that made it, then the figures. A nominal run gives SNDR and DR; a mismatch sample, where signoff sets SIGNOFF_SEED, gives IM3. It also prints the input noise in the channel in dBFS.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | IF input, common mode VDD/2, 0 dBFS = 0.495 V differential peak |
| CLK | in | 160 MHz clock; the comparators decide on its rising edge |
| IREF | in | 20 uA reference current into the pin |
| TRIM3 to TRIM0 | in | centre-frequency trim, code 0 highest, found by the tester at the supply and temperature of use |
| TEST | in | test mode: input open, DAC cells to their dummy load, RT closed |
| D6 to D0 | out | thermometer code, D3 is the MSB, valid at the falling clock edge |
| VDD, VSS | supply | 1.08 to 1.32 V |

The tester's code centres the notch only at the supply and temperature at which it is found. With the code held, f0 moves with both by more than half a trim step (code 0 of an ss die gives 40.58 MHz at -40 C and 39.34 MHz at 85 C, both at 1.08 V; trim bench in the clean-clone CI run of 57f4671), so every figure here is for a code found at its corner's own conditions.

The edge counter (`rtl/edge_counter.sv`) takes CLK, RST_N, TEST and D3 and gives COUNT[8:0] and DONE.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. `make test` runs `signoff run` on every configuration in `signoff/`, side by side, and prints their logs in turn. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. `signoff/putlock.limits.toml` and `signoff/resonator.limits.toml` are exact copies of the locked limits. `signoff/putlock.toml` includes the first and lists the leaf blocks, the drawn resonator, the benches, the project's own rows and the two planted circuit faults (the nMOS self-biasing device's gate on the pMOS device's level shift, caught by cm; the DAC switch drivers returned to VBC, caught by dac_error at tt, where the cell current falls to 4.46 uA and the in-band error rises to -54.5 dBFS per bin in the clean-clone CI run); `signoff/resonator.toml` includes the second, runs DRC, LVS and extraction on the drawn resonator and judges its trim step on the extracted netlist, with the planted layout fault.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block: `resonator`, `buffer`, `strongarm`, `ladder`, `dac_cell`, `bias`, and the levels `flash`, `dac` and `putlock_band` |
| `layout/resonator.py` | klayout.db script that draws the resonator and its trim banks from the kit's PCells |
| `layout/merge_fingers.py` | merges the fingers of each transistor in Magic's extracted resonator into one device |
| `rtl/edge_counter.sv` | test-mode edge counter |
| `benches/` | ngspice benches of the blocks, the Icarus bench that runs the counter on a test-mode record, and the crossed-corner configuration |
| `putlock/` | whole-IP benches (`loop`, `testmode`), the tester's trim search (`tester.py`), the DAC error bench, trim search, and the spectrum, threshold and trim measurement code |
| `model/` | the model of errors and noise (`parameters.py`, `loop.py`, `figures.py`), the model bench's block decks (`blocks.py`, `bench.py`) and the comparison with a transistor record (`compare.py`) |
| `tests/` | tests of the measurement code; `tests/cases/` holds the recorded code stream and a nominal model parameter set, `tests/faults/` the planted faults |
| `doc/` | design review, design failures, layout picture, and `attempts/`, the recorded attempts on rows out of reach |

## Usage

```
make setup                 # once: build/venv with numpy, scipy and pytest
make typical               # the whole loop at tt; codes in build/typical/codes.txt
make testmode CODE=9       # test mode at trim code 9 (CORNER=slow_cold for another corner); prints COUNT
make trim                  # the tester's search on the model's counts, then one transistor test-mode run (CORNER=...)
make model                 # the model bench at a corner: parameters with their runs, SNDR, DR and IM3 (CORNER=...)
make converged             # the loop's 800-sample record at reltol 5e-4 (CORNER=...), about 40 minutes
make weaktone              # the loop's 800-sample record with a -40 dBFS tone 0.4 MHz above the trimmed centre, slow_hot unless CORNER=...
make compare               # make converged, then the model on the same code and tone over 20 records (CORNER=...)
make corners               # every bench at every corner on full records, with the fixed-seed mismatch runs
make crossed               # the shortest bench of each block at the crossed corners (not part of CI)
make core                  # draws the resonator, runs DRC, LVS, extraction and the trim sweep on it, then the loop at tt
make test                  # what CI runs: the counter, the measurement tests, then signoff run on each configuration
```

Each target that simulates judges its run by what it printed and keeps its results whether or not a row is met. A CODE outside 0 to 15 or an unknown CORNER is refused before anything runs. `make model` runs nominal devices only, so its IM3 is that of the nominal parts; signoff takes IM3 from three mismatch samples. `make datasheet` is not built yet (see `signoff/pending`).

## Measurement

- **Loop bench.** Each run first searches the trim code nearest 40 MHz from an AC run of the resonator with its loads at all 16 codes in the normal mode, at its own corner (the trim bench: code 0 with a 0.5 MHz coarse sweep and 4 MHz at 20 kHz around the peak, every later code with one sweep at 20 kHz around the centre predicted from the codes before), and measures the DAC cell current with node A held at VDD/2. It then runs the whole IP with a tone at -6 dBFS through 50 ohm (0 dBFS is 0.495 V differential peak, the input that the DAC's 7 Iu cancels; Rin is sized for it from the trim bench's ratio of input path to DAC path with the NRZ hold), at 40.2 MHz at tt, with 64 clocks to settle and 800 coherent samples taken at the falling clock edges. At the other corners the tone takes the bin of the 800-sample record nearest 0.2 MHz above the trimmed centre whose index shares no factor with 800, because the noiseless transistor loop locks to a tone whose bin does into a short periodic orbit (Design failures, Whole IP), and CI runs 32 clocks to settle and 128 samples there, whose tone level is read by the Hann-windowed transform at the tone's own frequency; `PUTLOCK_LOOP_RECORD=800` asks for the full record (make corners, make converged). SNDR is taken in 2 MHz around the trimmed centre with a Hann window; the three tone bins are excluded and the noise in them is filled in with the mean of the other in-band bins. A short record prints no SNDR, and says so. The bench also prints the thresholds that the running comparators showed (from the flash input at each rising edge against each decision), the buffer gain, the A-to-OUT scale from the AC run and the realised loop coefficient k = G R2 2 Iu / Dq. Its scale is the trim bench's peak over |Q|, which overstates it where the peak is narrower than the sweep step (tt, code 6); the model bench's fitted scale is the one to read (`signoff/pending`). The codes are written to `codes.txt` in the run folder.
- **Weak tone.** `make weaktone` runs the loop bench with PUTLOCK_LEVEL_DBFS=-40 and PUTLOCK_TONE_OFFSET_MHZ=0.4, so the tone takes the bin of the 800-sample record nearest 0.4 MHz above the trimmed centre whose index shares no factor with 800 (39.8 MHz at slow_hot), on 64 settling clocks and 800 samples. A tone that does not stand above the noise around it prints tone_bound_dbfs, the level read at its own frequency with the noise in its main lobe, and no SNDR.
- **Test mode.** The code comes from the tester's four-step binary search on the COUNTs that the model predicts (`putlock/tester.py`): a bit is kept while the count at the trial code still reaches 128, the count for 40 MHz. The model's count at a code is its AC resonance in test mode, with the DAC steered to its dummy load, the buffers and a flash as loads, scaled by a large-signal ratio: that of a 0.5 us oscillation run of the same circuit, started near its final swing by a 20 uA kick at node A and timed by its zero crossings over the last 0.25 us, to its AC resonance at code 8. The AC resonance alone lies about 2.4% above the oscillation at tt. The bench prints the ratio, each trial, the chosen code and the model's frequency, and freq_error_pct is its distance from the transistors' COUNT. `make testmode CODE=9` runs a given code instead of the search. The trim code starts at its complement and changes to the code under test after 8 clocks, as the tester changes it. TEST is asserted 40 clocks after start with the input quiet. The transistor run records D3 and TEST, and their levels at every falling clock edge, where the counter samples, drive `rtl/edge_counter.sv` in Icarus afterwards (`benches/edge_counter_replay.sv`). The counter waits 64 clocks and counts both edges of D3 over 256 clocks, so f = COUNT x fs / 512. The counter drives nothing in the IP, so running it after the transient changes no figure. The bench prints how many D3 samples lay within 30% of VDD/2 of the threshold (unsettled_msb).
- **DAC error.** The DAC level with its bias and the real SR-latch output stage is driven by the loop's recorded codes (`tests/cases/loop_codes_tt.txt`), node A loaded by R1 and C1 to VDD/2. The charge of each period is fitted against its code and the code before, and the residual's mean power per bin within 1 MHz of 40 MHz is printed.
- **Flash offset.** The outer comparator (k = 6) is searched in five bisection steps over 180 to 300 mV at the flash input, in one transient, each step holding its level for six clocks through 300 ohm and 50 fF (the buffer's output). The sixth decision counts, the threshold is read at the middle of the final 3.75 mV interval, and a search whose interval reaches either end of the window prints no figure. flash_thresholds finds all seven thresholds in the running state through the buffers.
- **Model parameters.** The model bench (`model/blocks.py`) takes every parameter of the model of errors and noise from five short decks at its own corner and sample, writes them to `params.json` in its run folder and prints each with the deck that made it. A mismatch sample (signoff sets SIGNOFF_SEED and draws from the kit's mismatch sections) takes a five-step threshold search and the 40 mV edges alone. Every deck places the bias, buffers, flash, DAC and resonator in the same order, so that a sample should draw the same blocks in each; the cell deck has no buffers or flash, so its DAC is a draw of its own.

| Deck | Analysis | Parameters |
|---|---|---|
| `model_ac` | AC of the resonator with the DAC, buffers and flash as loads, normal mode, default solver | trim code, f0, q, R', resonator lag, input current per volt, buffer gain and lag at 40 MHz, input noise at 40 MHz |
| `model_dither` | one transient of 48 clocks, the dither generator driving the buffers, flash as load, default solver | the four tap weights at the flash input |
| `model_cells` | eight operating points, node A held at VDD/2 | the seven cell currents |
| `model_flash` | one transient through the buffers, six steps, default solver | the seven running thresholds at the flash input |
| `model_edges` | one transient, D3 toggling at 2, 10, 40 and 80 mV both ways, resonator at node A, default solver | clock edge to 50% of a cell step against the overdrive |
| `model_cubic` | two transients at the trimmed centre, drives 4:1 | cubic compression referred to the resonator output |

  The trim code comes from the tester's four-step binary search on coarse AC sweeps: a trial keeps its bit while its centre lies above 40 MHz, and the last choice is between the code found and the next one, whichever centre lies nearer. The centre is where the transimpedance from node A is real. f0, q and R' of Z_A = -R' w0 s/(s^2 + w0 s/q + w0^2) are fitted to the admittance near the centre, which needs no peak to be resolved, so they hold at the |q| of several thousand that code 6 has at tt. There the trim bench's peak over its -3 dB width gives 4.83 kohm, against 3.46 kohm from the fit and 3.40 to 3.53 kohm from the trim bench at every other code. The fit also gives the phase by which the resonator lags its ideal form (about 3 degrees, 0.2 ns), which the model takes as a delay of the DAC pulse (resonator_lag_s).

  The thresholds are searched as in flash_thresholds, each comparator seeing its own trial level once a clock, climbing and then descending, but in one transient whose sources are rewritten between steps. Each search keeps its bracket at the flash input and aims its next trial at the middle through the buffer gain. A balance clock after each round holds the mean level of the step at zero: the buffers are AC-coupled, so the flash input's mean settles to the buffers' own offset, and with mismatch a search whose levels all moved one way drifted off. The edge deck forces time points every 30 ps after each clock edge, since the cell current rings while it steps and a 100 ps ceiling alone moved its 50% point by up to 100 ps at tt. The compression fit takes the difference of two runs whose drives differ by 4:1, which holds only what is not linear, so no settling is waited for, and fits the flash input to G (v - a3 v^3). The noise density is an estimate from .noise at the trimmed code, referred to the differential input through the AC input path read at 40 MHz itself, since at tt the trimmed resonance is narrower than the fine sweep's 50 kHz step, and the bench checks that every rppd resistor of the resonator and buffers contributes to it.
- **Simulator settings.** Whole-IP decks run at reltol 1e-3 and trtol 14 with KLU, gear integration, a 1 ns step ceiling and vntol 1e-5, and a whole-IP deck that stops with a time step too small runs once more with abstol 1e-10 as well (Design failures, Dither); block decks at reltol 1e-4 with gear, and the model bench's decks at reltol 1e-3. The full tt record (trim code 6, 40.2 MHz, 800 samples) gave 46.52 dB at reltol 1e-3 and trtol 7 (clean-clone CI run of 3c4f39a), 50.48 dB at reltol 1e-3 and trtol 14, 51.88 dB at reltol 5e-4 (a scratch run of the same build), 53.29 dB at reltol 1e-4 and 52.10 dB at reltol 5e-5 (scratch runs with `signoff sim`, gear, KLU, trtol 7), with the tone at -5.95 dBFS in every run. The last three lie within the scatter of one record, so reltol 5e-4 with trtol 7 is the converged setting (make converged); reltol 1e-4 stops at a rising clock edge at 1.38 us at slow_cold with either solver. CI keeps reltol 1e-3 and trtol 14, about a third faster than trtol 7 (a test-mode deck at tt), and its SNDR at tt is a lower bound, 1.6 dB under the reltol 5e-5 record in that run. Trapezoidal integration gave 44.06 dB at tt on an earlier build, with a spur at 39.4 MHz, and stopped with a time step too small at the three other corners. Every deck carries rshunt = 10 Gohm from each node to ground, because a test-mode run stopped on a singular internal node of a ladder resistor without it.

## Simulation speed and CI time

- `.ci/run` took 30 minutes (1,819 s) on 8 cores in the clean-clone run of 57f4671, with the two configurations side by side and nothing else running on the machine: `signoff/resonator.toml` ended with SIGNOFF PASS and `signoff/putlock.toml` with SIGNOFF OPEN, both planted circuit faults and the layout fault caught. No whole-IP deck stopped, so none ran a second time.
- Its simulation runs summed to about 165 minutes, each run timed from the first to the last file written in its run folder. Half of that is about 83 minutes, which keeps a 2-core machine of the same speed inside CI's 120 minutes, and the sum is within the plan's 200 core-minutes. The longest run is the loop at tt, 17 minutes. The previous round's 306 minutes were taken with scratch runs on the same machine, so its runs waited for cores, and that wait was counted.

| Bench | Runs | Core-minutes | Longest run (minutes) | Plan budget |
|---|---|---|---|---|
| model | 16 | 41.6 | 3.4 | 50 |
| testmode | 4 | 29.8 | 7.9 | 50 |
| loop | 4 | 27.9 | 16.7 | 50 |
| flash_offset | 120 | 20.5 | 0.2 | 30 |
| loop_delay | 4 | 10.0 | 2.6 | 15 with flash_thresholds |
| trim, both configurations | 8 | 8.6 | 1.7 | 16 |
| dac_mismatch | 120 | 6.5 | 0.1 | 31 with the other decks |
| faults (cm_shift_crossed, dac_driver_vbc, strap_top_plate) | 11 | 6.4 | 4.4 | 10 |
| flash_thresholds | 4 | 5.9 | 1.6 | |
| dac_error | 1 | 4.0 | 4.0 | |
| resonator_cm, startup, cm_loop | 12 | 3.7 | 0.5 | |

- What brought it down in earlier rounds: the merged fingers of the extracted resonator (a 1.2 us loop deck ran in 316 s against 480 s side by side, and an AC sweep of four trim codes in 28 s against 56 s), the trim bench without a netlist reset per code and with its operating points straight into gmin stepping (2.5 minutes at tt against 7), the edge counter run in Icarus after the transient instead of through ngspice bridges (a 1 us test-mode deck took 415 s against 747 s, with half the time points), and the flash offset search in one transient (27 s a sample against 41 s). All are scratch runs on this machine. In this round the trim bench finds each operating point by source stepping and sweeps every code after the first once (67 s of CPU at tt against 223 s, scratch runs), the loop runs 32 + 128 clocks away from tt, and the whole-IP decks run at trtol 14 (a test-mode deck at tt took about a third less time). Cheaper offset, threshold and loop-delay decks were tried and each moved its figure (Design failures, Flash), so they stay as they were.
- What still costs: each clock period of a whole-IP run takes about 58 accepted time points, 269 Newton iterations and 9.4 rejected steps at these settings (128-clock loop deck at tt, trim code 6, counted over clocks 32 to 96). About 10 points fall within 150 ps of each clock edge, 14 more in the 0.6 ns after the rising edge, where the comparators decide and the DAC switches, 12 in the 0.6 ns after the falling edge, where they reset, and about 12 over the rest of the period. The edges also take most of the Newton iterations, about 5 a point against 3 in the quiet parts, and nearly all rejected steps (counted in clocks paused every 250 ps). The clock source sets the only breakpoints, four a period, and a 100 ps clock edge cut the steps under 10 ps from 12 to 7 a clock but left 57 points and 274 iterations, so the switching at the edges sets the steps, not the breakpoints. Every rejected step is a truncation-error rejection, because itl4 = 30 gave the same codes, points and iterations. A 2 ns step ceiling left 58 points, since the ceiling binds only in the quiet parts. trtol = 14 cut points and iterations by 19% and rejected steps by half, but its resonator output before the codes part from a reltol 1e-4 run differs by 2.6 mV rms against 1.5 mV, and chgtol = 1e-13 stopped at the first rising edge with a time step too small. reltol 1e-4 takes 120 points and 553 iterations a clock (scratch runs of the same deck).

## Tools and packages

ngspice 45, Icarus Verilog 13, KLayout with the kit's PCells, and `signoff` come with the machine. `.ci/run` installs `make` and `python3-venv` from Debian where they are missing, and `make setup` installs `numpy`, `scipy` and `pytest` from PyPI into `build/venv`.
