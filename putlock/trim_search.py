"""The trim code nearest 40 MHz at the corner being run, from the trim bench's AC run of the resonator."""

import re

from . import sim, trim_post
from .design import F_CENTER

DECK = sim.ROOT / "benches/trim.sp"


# Normal mode alone, the coarse sweep at 0.5 MHz and the fine one 4 MHz wide at the bench's 20 kHz. The
# fine window still holds the half-power points down to a Q of 20.
SEARCH_SETTINGS = {
    "set modes": "( 0 )",
    "set coarse_points": "111",
    "set fine_points": "201",
    "let fine_half_span": "2e6",
    "set tone_prediction": "0",
}


def deck_body():
    """The trim bench without its title, its includes made absolute, and with the search's sweep sizes."""
    lines = DECK.read_text().split("\n")[1:]

    def absolute(match):
        path = match[2].replace("$ROOT", str(sim.ROOT))
        if not path.startswith("/"):
            path = str((DECK.parent / path).resolve())
        return f'{match[1]} "{path}"'

    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    for setting, value in SEARCH_SETTINGS.items():
        text, count = re.subn(rf"(?m)^{setting} = .*$", f"{setting} = {value}", text)
        if count != 1:
            raise sim.SimulationFailed(f"{DECK} no longer has one '{setting}' line for the search to set")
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
