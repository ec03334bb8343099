"""The model against a transistor loop record at the same corner, trim code and tone."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from putlock import spectrum
from putlock.loop import RECORD, SETTLE_CLOCKS, LEVEL_DBFS

from .loop import simulate
from .parameters import Parameters

SEEDS = 20
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)


def loop_figures(folder):
    """trim_code, f_trim_mhz, tone_mhz, tone_dbfs and sndr_db of a full-record loop run."""
    found = {name: float(value) for name, value in FIGURE.findall((Path(folder) / "command.log").read_text())}
    missing = {"trim_code", "f_trim_mhz", "tone_mhz", "tone_dbfs", "sndr_db"} - found.keys()
    if missing:
        raise ValueError(f"{folder}/command.log lacks {', '.join(sorted(missing))}: not a full loop record")
    return found


def model_records(params, tone_hz, center_hz, seeds=SEEDS):
    """SNDR and tone level of the model over seeded records as long as the transistor's."""
    results = []
    for seed in range(seeds):
        codes = simulate(params, [(tone_hz, LEVEL_DBFS)], RECORD, SETTLE_CLOCKS, seed)
        found = spectrum.analyse(codes, tone_hz, center_hz)
        results.append((found["sndr_db"], found["tone_dbfs"]))
    return np.array(results)


def agreement(transistor, model):
    """The transistor figure lies within the spread of the model's records."""
    return bool(model.min() <= transistor <= model.max())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.compare")
    parser.add_argument("loop", help="run folder of a full-record loop run")
    parser.add_argument("parameters", help="params.json of the model bench at the same corner and code")
    options = parser.parse_args(arguments)
    try:
        loop = loop_figures(options.loop)
        params = Parameters.load(options.parameters)
        if params.code != round(loop["trim_code"]):
            raise ValueError(f"the model ran at code {params.code}, the loop at code {loop['trim_code']:.0f}")
        tone, center = loop["tone_mhz"] * 1e6, loop["f_trim_mhz"] * 1e6
        model = model_records(params, tone, center)
    except (ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    sndr, level = model[:, 0], model[:, 1]
    print(f"corner {params.corner}, code {params.code}, tone {tone / 1e6:.4f} MHz at {LEVEL_DBFS:g} dBFS, "
          f"{RECORD} samples after {SETTLE_CLOCKS}")
    print(f"transistor_sndr_db = {loop['sndr_db']:.3f}")
    print(f"model_sndr_db = {sndr.mean():.3f}")
    print(f"model_sndr_min_db = {sndr.min():.3f}")
    print(f"model_sndr_max_db = {sndr.max():.3f}")
    print(f"transistor_tone_dbfs = {loop['tone_dbfs']:.3f}")
    print(f"model_tone_dbfs = {level.mean():.3f}")
    within = agreement(loop["sndr_db"], sndr)
    print(f"sndr_within_scatter = {int(within)}")
    print(f"the transistor SNDR lies {'within' if within else 'outside'} the spread of {SEEDS} model records")
    return 0


if __name__ == "__main__":
    sys.exit(main())
