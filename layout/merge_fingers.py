"""Merge the parallel transistor fingers of Magic's extracted resonator.

Magic writes each finger of a drawn transistor as its own device, so the
extracted resonator carries 577 transistors where the schematic has 215, and
every one of them is a PSP evaluation at every time step. Fingers that share
drain, gate, source and bulk nets, width and length are one device of m
fingers: the junction areas and perimeters per finger are the mean over the
fingers (drain and source swapped where a finger is drawn the other way), and
m multiplies them back. Every wiring capacitor, resistor and capacitor device
is kept as written, so the merged netlist holds all of Magic's capacitance.

    python3 layout/merge_fingers.py build/extracted/resonator.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "pd", "as", "ps")


def parse_parameters(words):
    parameters = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ValueError(f"unparsed parameter {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return parameters


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"unparsed number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def merge(lines):
    """Return the netlist lines with parallel fingers merged, and the counts."""
    groups = OrderedDict()
    out = []
    before = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".ends":
            flush(groups, out)
        if not words or not words[0][0] in "Xx" or len(words) < 6 or words[5] not in MOS_MODELS:
            out.append(line)
            continue
        before += 1
        drain, gate, source, bulk, model = words[1:6]
        parameters = parse_parameters(words[6:])
        if "m" in parameters or "nf" in parameters or "ng" in parameters:
            raise ValueError(f"finger already multiplied: {line.strip()}")
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                parameters[a], parameters[b] = parameters[b], parameters[a]
        key = (drain, gate, source, bulk, model, parameters["w"], parameters["l"],
               parameters.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": words[0], "fingers": [], "slot": len(out)}
            out.append(None)
        groups[key]["fingers"].append(parameters)
    flush(groups, out)
    return out, before, after_count(out)


def after_count(out):
    return sum(1 for line in out if line.split() and line.split()[0][0] in "Xx"
               and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)


def flush(groups, out):
    """Write each group of fingers into its slot as one device of m fingers."""
    for key, group in groups.items():
        drain, gate, source, bulk, model, width, length, pre_layout = key
        fingers = group["fingers"]
        count = len(fingers)
        junction = {name: sum(spice_number(f[name]) for f in fingers) / count for name in JUNCTION}
        text = (f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                + " ".join(f"{name}={junction[name]:.6g}" for name in JUNCTION)
                + f" w={width} l={length}")
        if pre_layout:
            text += f" pre_layout={pre_layout}"
        text += f" m={count}\n"
        out[group["slot"]] = text
    groups.clear()


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no subcircuit in {source}")
    out, before, after = merge(lines)
    if before == 0:
        sys.exit(f"merge_fingers: no transistor in {source}")
    header = (f"* Written by layout/merge_fingers.py from {source}: "
              f"{before} transistor fingers merged into {after} devices\n")
    with open(target, "w") as handle:
        handle.write(header)
        handle.writelines(out)
    print(f"merge_fingers: {before} fingers into {after} devices")


if __name__ == "__main__":
    main()
