import argparse
import sys

from . import figures
from .parameters import Parameters


def describe(params):
    """The parameters as a table, each with the run that measured it."""
    rows = [("f0_hz", f"{params.f0_hz / 1e6:.4f} MHz"), ("q", f"{params.q:.2f}"),
            ("scale_ohm", f"{params.scale_ohm / 1e3:.4f} kohm"),
            ("input_siemens", f"{params.input_siemens * 1e6:.4f} uS"),
            ("buffer_gain", f"{params.buffer_gain:.4f}"),
            ("buffer_lag_s", f"{params.buffer_lag_s * 1e12:.1f} ps"),
            ("cubic_per_v2", f"{params.cubic_per_v2:.4g} /V^2"),
            ("thresholds_v", " ".join(f"{value * 1e3:.2f}" for value in params.thresholds_v) + " mV"),
            ("cell_currents_a", " ".join(f"{value * 1e6:.4f}" for value in params.cell_currents_a) + " uA"),
            ("edge_table", ", ".join(f"{overdrive * 1e3:g} mV {delay * 1e12:.0f} ps"
                                     for overdrive, delay in params.edge_table)),
            ("noise_v2_per_hz", f"{params.noise_v2_per_hz:.4g} V^2/Hz"),
            ("dither_v", " ".join(f"{value * 1e3:.2f}" for value in params.dither_v) + " mV")]
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    lines = [f"corner {params.corner}, trim code {params.code}"]
    lines += [f"{name:<{width}}  {value:<{value_width}}  {params.runs.get(name, 'no run given')}"
              for name, value in rows]
    lines.append(f"derived: loop k {params.loop_k:.4f}, threshold step {params.step_v * 1e3:.2f} mV, "
                 f"edge spread {params.edge_spread_s() * 1e12:.1f} ps rms over 2 to 80 mV")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Loop figures from block parameters")
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--seed", type=int, default=0)
    options = parser.parse_args(arguments)
    try:
        params = Parameters.load(options.parameters)
        print(describe(params))
        sndr = figures.sndr_db(params, options.seed)
        print(f"sndr_db = {sndr:.3f}")
        dr = figures.dr_db(params, options.seed)
        print(f"dr_db = {dr:.3f}")
        two_tones = figures.im3(params, options.seed)
        print(f"im3_dbc = {two_tones['im3_dbc']:.3f}")
        if two_tones["bound"]:
            print("neither third-order product stands above the noise, so im3_dbc is an upper bound")
    except (ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
