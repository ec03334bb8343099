"""Trim figures from the data that benches/trim.sp writes."""

import os
import sys


def read_rows(path):
    rows = {0: {}, 1: {}}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("mode code"):
        raise ValueError("missing header in %s" % path)
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 5:
            raise ValueError("bad line in %s: %r" % (path, line))
        mode, code = int(fields[0]), int(fields[1])
        freq, q, gain = (float(x) for x in fields[2:])
        if mode not in rows or not 0 <= code < 16 or not freq > 0:
            raise ValueError("bad values in %s: %r" % (path, line))
        rows[mode][code] = (freq, q, gain)
    for mode in rows:
        if sorted(rows[mode]) != list(range(16)):
            raise ValueError("mode %d lacks codes in %s" % (mode, path))
    return rows


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trim_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        rows = read_rows(os.path.join(folder, "trim_data.txt"))
    except (OSError, ValueError) as error:
        print("trim_post: %s" % error, file=sys.stderr)
        return 1

    normal = rows[0]
    freqs = [normal[code][0] for code in range(16)]
    steps = [100 * (freqs[k] - freqs[k + 1]) / freqs[k + 1] for k in range(15)]
    print("f_low_mhz = %.4g" % min(freqs))
    print("f_high_mhz = %.4g" % max(freqs))
    print("step_max_pct = %.4g" % max(steps))
    print("q_min_abs = %.4g" % min(abs(normal[code][1]) for code in range(16)))
    print("qtest_min_abs = %.4g" % min(abs(rows[1][code][1]) for code in range(16)))
    nearest = min(range(16), key=lambda code: abs(freqs[code] - 40))
    print("code_40mhz = %d" % nearest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
