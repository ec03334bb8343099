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

Figures from the clean-clone run of `.ci/run` listed under Measurement, all on the transistor schematics with estimated wire loads (nothing is drawn or extracted yet, and the model is not built). A row stated after extraction is therefore judged on the schematic here.

RESULTS_TABLE

Rows that are not met, and every part that is not built, are listed in `signoff/pending`, which CI prints.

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

MEASUREMENT

## Tools and packages

ngspice 45, Icarus Verilog 13 and `signoff` come with the machine. `.ci/run` installs `make` and `python3-venv` from Debian where they are missing, and `numpy` and `pytest` from PyPI into `build/venv`.
