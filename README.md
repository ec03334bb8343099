# Putlock-Band

Putlock-Band is the IF digitizer of a low-IF receiver on IHP SG13G2. It is a second-order continuous-time bandpass delta-sigma modulator clocked at 160 MS/s, with its noise notch at fs/4 = 40 MHz, a 2 MHz channel (OSR 40) and 8-level codes. The loop filter is a self-biased pseudo-differential inverter resonator with 4-bit trim banks, and a test mode lets a production tester find the centre-frequency trim from an edge count.

```
 INP/INN ─Rin─sw─┬──────────────────────────────┐
                 X   resonator (one half)       │
                 ├─ R2 ∥ C2 ─ OUT               │      buffer               flash
                 ├─ C1 ─ A ─ R1 ∥ RQ ─ OUT'     ├─OUT─► 2 inverter stages ─► rppd ladder,
                 │  inverter X→OUT, AC-coupled  │      diode-inverter loads  7 x (StrongARM + SR) ─► D[6:0]
                 │  gates, current from IREF    │                                 │   D[3] = MSB        │
                 │  TEST: RT ∥ R1, sw open      │                                 ▼                     │
                 │  C1, C2: 4-bit banks         │                     edge_counter (SV) ─► COUNT        │
                 A+/A- ◄── DAC: 7 cascoded pMOS cells of 5 uA, NRZ, dummy load in TEST ◄──────────────┘
 (OUT' is the opposite half's output)
```

## Results

Figures from one run of `.ci/run` on a clean clone (2026-12-20, 8 cores), all on the transistor schematics with estimated wire loads (nothing is drawn or extracted yet, and the model is not built). A row stated after extraction is therefore judged on the schematic here.

| Figure | Specification | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Trim range over 16 codes (MHz) | 32 to 48 covered | 31.85 to 48.3 | 26.2 to 39.8 | 27.1 to 41.3 | 39.5 to 59.6 |
| Largest trim step (%) | at most 3.5 | 3.43 | 3.38 | 3.45 | 3.34 |
| Resonator CM error (mV) | at most 40 | 2.2 | 5.5 | 7.3 | 0.6 |
| CM loop phase margin (deg) | at least 45 | 54.7 | 62.5 | 67.1 | 49.9 |
| CM start-up after VDD at 90% (ns) | at most 500 | 71 | 36 | 79 | 39 |
| Outer comparator offset sigma, 30 seeds (mV) | at most 10 | 8.7 | 8.4 | **10.6** | 9.0 |
| Power (mW) | at most 4.5 at tt | 3.52 | 2.54 | 2.43 | 5.12 |
| Loop SNDR, 800 samples (dB) | at least 44 at tt | **42.4** | 36.3 | 35.7 | 34.0 |
| Loop tone for a -6 dBFS input (dBFS) | -7.5 to -4.5 | **-3.0** | **-3.7** | **-2.8** | **-2.3** |
| Trimmed code and centre (MHz) | | 6, 40.08 | 0, 39.80 | 1, 39.90 | 14, 40.35 |
| Test-mode COUNT (oscillation, MHz) | model within 2% | 131 (40.94) | 130 (40.63) | 130 (40.63) | 133 (41.56) |
| Loop delay, buffer lag plus clock to DAC current (ns) | at most 0.6 (plan budget) | **0.64** | **1.05** | **1.38** | 0.49 |
| Inverter gain at 40 MHz | 50 at tt, 40 at slow_hot (plan budget) | **35.9** | **33.2** | 42.1 | 37.0 |
| Smallest resonator \|Q\| over the codes | 50 (plan budget) | 101 | 62 | **48** (negative) | 137 |

Bold figures miss their limit. SNDR at -6 dBFS, dynamic range and IM3 come from the model, which is not built yet, so those rows are open.

Rows that are not met, and every part that is not built, are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | IF input, common mode VDD/2, 0 dBFS = 0.495 V differential peak |
| CLK | in | 160 MHz clock; the comparators decide on its rising edge |
| IREF | in | 20 uA reference current into the pin |
| TRIM3 to TRIM0 | in | centre-frequency trim, code 0 highest |
| TEST | in | test mode: input open, DAC cells to their dummy load, RT closed |
| D6 to D0 | out | thermometer code, D3 is the MSB, valid at the falling clock edge |
| VDD, VSS | supply | 1.08 to 1.32 V |

The edge counter (`rtl/edge_counter.sv`) takes CLK, RST_N, TEST and D3 and gives COUNT[8:0] and DONE.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. `make test` runs `signoff run` on every configuration in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. `signoff/putlock.limits.toml` is an exact copy of the locked limits and is included by `signoff/putlock.toml`, which lists the leaf blocks, the benches and the planted faults.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block: `resonator`, `buffer`, `strongarm`, `ladder`, `dac_cell`, `bias`, and the levels `flash`, `dac` and `putlock_band` |
| `rtl/edge_counter.sv` | test-mode edge counter |
| `benches/` | ngspice benches of the blocks, and the d_cosim wrapper of the counter |
| `putlock/` | whole-IP benches (`loop`, `testmode`), trim search, spectrum and trim measurement code |
| `tests/` | tests of the measurement code; `tests/faults/` holds the planted faults |
| `doc/` | design review, design failures |

## Make targets

| Target | What it does |
|---|---|
| `make test` | the command that CI runs: builds the counter, runs the measurement tests, then `signoff run` on each configuration |
| `make typical` | the whole loop at tt with a 40.2 MHz tone at -6 dBFS through 50 ohm; the codes land in `build/typical/codes.txt` |
| `make testmode CODE=9` | test mode on the whole IP at a given trim code (tt, or `CORNER=...`), printing COUNT |
| `make corners` | the loop, test mode and every block bench at every corner, with the fixed-seed mismatch run of the flash |

`make core`, `make trim`, `make model` and `make datasheet` are not built yet (see `signoff/pending`).

## Measurement

- **Loop bench.** Each run first searches the trim code nearest 40 MHz from an AC run of the resonator with its loads at all 16 codes, at its own corner. It then runs the whole IP with a 40.2 MHz tone at -6 dBFS through 50 ohm (0 dBFS is the DAC full scale, Rin x 7 Iu / sqrt(2) = 0.495 V differential peak), 64 clocks to settle and 800 coherent samples taken at the falling clock edges. SNDR is taken in 2 MHz around the trimmed centre with a Hann window; the three tone bins are excluded and the noise in them is filled in with the mean of the other in-band bins. The codes are written to `codes.txt` in the run folder.
- **Test mode.** TEST is asserted 40 clocks after start with the input quiet, the counter waits 64 clocks and counts both edges of D3 over 256 clocks, so f = COUNT x fs / 512.
- **Simulation speed.** The whole IP holds 471 MOS devices, 37 rppd resistors and 66 cap_cmim capacitors. One whole-IP transient of 864 clocks (5.4 us) took 31 to 34 minutes in that CI run, one thread a run, which is about 350 s per simulated us against the 150 s planned. The 366-clock test-mode transient took 19 to 22 minutes. Each loop and test-mode run also spends a few minutes on its trim search.
- **CI.** The whole of `.ci/run` on a clean clone took 3112 s (52 minutes) on 8 cores, 51 minutes of it in `signoff run`. It has not been run on a machine with fewer cores.

## Tools and packages

ngspice 45, Icarus Verilog 13 and `signoff` come with the machine. `.ci/run` installs `make` and `python3-venv` from Debian where they are missing, and `numpy` and `pytest` from PyPI into `build/venv`.
