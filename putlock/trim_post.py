"""Trim figures from the data that benches/trim.sp writes."""

import os
import sys
from pathlib import Path

CODES = 16


def read_rows(path, modes=(0, 1)):
    """{mode: {code: (f0 in MHz, signed Q, gain at 40 MHz, peak transimpedance from node A in ohm)}} for the
    modes asked, 0 (normal) and 1 (TEST). A row of another mode is an error."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("mode code"):
        raise ValueError(f"missing header in {path}")
    rows = {mode: {} for mode in modes}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"bad line in {path}: {line!r}")
        mode, code = int(fields[0]), int(fields[1])
        frequency, quality, gain, peak = (float(field) for field in fields[2:])
        if mode not in rows or not 0 <= code < CODES or not frequency > 0 or not peak > 0 or code in rows[mode]:
            raise ValueError(f"bad values in {path}: {line!r}")
        rows[mode][code] = (frequency, quality, gain, peak)
    for mode in rows:
        if sorted(rows[mode]) != list(range(CODES)):
            raise ValueError(f"mode {mode} lacks codes in {path}")
    return rows


def figures(rows):
    """Span, largest step between adjacent codes and Q of the normal mode.

    A step is (f[k] - f[k+1]) / f[k+1], signed, since code 0 is the highest
    frequency. A pair that runs the other way breaks the tester's binary search,
    so it raises rather than hiding inside a magnitude.
    """
    normal = rows[0]
    frequencies = [normal[code][0] for code in range(CODES)]
    steps = [(higher - lower) / lower * 100 for higher, lower in zip(frequencies, frequencies[1:])]
    reversed_codes = [code for code, step in enumerate(steps) if step <= 0]
    if reversed_codes:
        pairs = ", ".join(f"{code} and {code + 1}" for code in reversed_codes)
        raise ValueError(f"codes {pairs} do not fall in frequency")
    return {
        "f_low_mhz": min(frequencies),
        "f_high_mhz": max(frequencies),
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
        "q_min_abs": min(abs(normal[code][1]) for code in range(CODES)),
        "qtest_min_abs": min(abs(rows[1][code][1]) for code in range(CODES)),
        "code_40mhz": min(range(CODES), key=lambda code: abs(frequencies[code] - 40)),
    }


def scale(row):
    """The A-to-OUT scale of one code, in ohm: the resonator is taken as -R w0 s / (s^2 + w0 s / Q + w0^2), whose
    peak is R |Q|."""
    return row[3] / abs(row[1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(read_rows(os.path.join(folder, "trim_data.txt")))
    except (OSError, ValueError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
