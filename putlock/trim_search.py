"""The trim code nearest 40 MHz at the corner being run, from the trim bench's AC run of the resonator."""

import re

from . import sim, trim_post
from .design import F_CENTER

DECK = sim.ROOT / "benches/trim.sp"


def deck_body():
    """The trim bench without its title, its includes made absolute, and with the normal mode alone, which is
    all that a search needs."""
    lines = DECK.read_text().split("\n")[1:]

    def absolute(match):
        path = match[2].replace("$ROOT", str(sim.ROOT))
        if not path.startswith("/"):
            path = str((DECK.parent / path).resolve())
        return f'{match[1]} "{path}"'

    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    if not re.search(r"(?m)^foreach mode 0 1$", text):
        raise sim.SimulationFailed(f"{DECK} no longer sweeps its modes as the search expects")
    text = re.sub(r"(?m)^foreach mode 0 1$", "foreach mode 0", text)
    return re.sub(r"""(?im)^(\.include)\s+["']?([^"'\s]+)["']?""", absolute, text)


def search(env):
    """Run the AC sweep of all codes and return the code whose centre lies nearest F_CENTER, its centre in Hz,
    and its A-to-OUT scale in ohm."""
    folder = env["folder"] / "trim"
    folder.mkdir(exist_ok=True)
    sim.run(deck_body(), folder, "trim_ac", env["header"], env["netlist"])
    normal = trim_post.read_rows(folder / "trim_data.txt", modes=(0,))[0]
    frequencies = [normal[code][0] * 1e6 for code in range(len(normal))]
    code = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - F_CENTER))
    return code, frequencies[code], trim_post.scale(normal[code])
