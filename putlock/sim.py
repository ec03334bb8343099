"""ngspice runs for the command benches, with the corner's header and the cells that signoff supplies."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ip/flash.spice", "ip/dac.spice", "ip/putlock_band.spice"]
CELLS = ["resonator", "buffer", "strongarm", "ladder", "dac_cell", "bias", "dither"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|"
                   r"Undefined parameter|Too (few|many) parameters|no such vector|failed!$", re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+\w+=.*)?$", re.M)


# Command-bench decks run at reltol 1e-3 and trtol 14 with KLU and gear integration, and their transients cap
# the step at 1 ns (STEP_CEILING). trtol 14 takes about a fifth of the time points off a clock period; at tt
# the loop's record gave 50.48 dB against 46.52 dB at trtol 7, and the converged records (make converged,
# reltol 5e-5 and trtol 7) 52.10 dB, so an SNDR at these settings is a lower bound. With trapezoidal
# integration the loop stopped at a rising clock edge with a time step too small at three corners, and at tt
# its record held a spur at 39.4 MHz 9 dB above that of gear. Every node carries 10 Gohm to ground (rshunt):
# without it a test-mode run stopped at 1.29 us on a singular internal node of a ladder resistor, and with it
# the same run finished; 0.1 nA per volt is far below any current in the IP. They run their analysis from
# .control alone: with a .tran card as well, batch mode runs the transient a second time after the control
# block.
#
# A whole-IP transient can stop at a rising clock edge with a time step too small at the IREF pin, and which
# deck stops moves with every Newton tolerance (Design failures, Dither). The decks run at vntol 1e-5, and a
# deck that stops runs once more with abstol 1e-10 as well, which the log and the bench's output say. No single
# setting ran every deck through: at ngspice's own tolerances the short loop record at slow_cold stopped, at
# vntol 1e-5 the weak-tone record at slow_hot, and with abstol 1e-10 as well the test-mode run at fast_cold.
RELTOL = os.environ.get("PUTLOCK_RELTOL", "1e-3")   # tighter for the converged records (make converged)
SOLVER = os.environ.get("PUTLOCK_SOLVER", "klu")    # or sparse, ngspice's own
if SOLVER not in ("klu", "sparse"):
    raise ValueError(f"PUTLOCK_SOLVER={SOLVER} is neither klu nor sparse")
TRTOL = os.environ.get("PUTLOCK_TRTOL", "14")      # 7, ngspice's default, for the converged records
VNTOL = float(os.environ.get("PUTLOCK_VNTOL", "1e-5"))
RETRY_ABSTOL = 1e-10


def whole_ip_options(abstol=None):
    newton = f"vntol={VNTOL:g} " + (f"abstol={abstol:g} " if abstol else "")
    return (f".options reltol={float(RELTOL):g} trtol={float(TRTOL):g} {newton}method=gear "
            f"{'klu ' if SOLVER == 'klu' else ''}rshunt=1e10")


WHOLE_IP_OPTIONS = whole_ip_options()
RETRY_OPTIONS = whole_ip_options(RETRY_ABSTOL)
STEP_CEILING = "1n"


class SimulationFailed(RuntimeError):
    pass


class TimeStepTooSmall(SimulationFailed):
    pass


def environment():
    """The corner and files that signoff hands to a command bench. A missing one is an error."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"not run by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return {
        "folder": folder,
        "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def require_transistors(netlist, cells):
    """Each cell must be defined in the netlist with kit transistors, so that no figure comes from a stand-in."""
    text = Path(netlist).read_text().lower()
    for cell in cells:
        body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.M | re.S)
        if not body or not re.search(r"sg13_lv_[np]mos", body[1]):
            raise SimulationFailed(f"the netlist holds no transistor-level {cell}")


def level_includes():
    return "\n".join(f'.include "{ROOT / path}"' for path in LEVELS)


def run(deck_body, folder, name, header, netlist, timeout_minutes=85, options=WHOLE_IP_OPTIONS):
    """Write NAME.sp in folder and run it in batch mode. Returns the log text; any error raises. A whole-IP deck
    that stops with a time step too small runs once more at RETRY_OPTIONS, and the stopped run's log is kept."""
    try:
        return attempt(deck_body, Path(folder), name, header, netlist, timeout_minutes, options)
    except TimeStepTooSmall as stop:
        if options != WHOLE_IP_OPTIONS:
            raise
        (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}_stopped.log")
        print(f"{name} stopped with a time step too small ({stop}); run again with abstol {RETRY_ABSTOL:g}",
              file=sys.stderr)
        return attempt(deck_body, Path(folder), name, header, netlist, timeout_minutes, RETRY_OPTIONS)


def attempt(deck_body, folder, name, header, netlist, timeout_minutes, options):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header}\n{options}\n.include \"{netlist}\"\n{deck_body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name} ran past {timeout_minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        reason = found[0].strip() if found else f"exit {done.returncode}"
        failure = TimeStepTooSmall if reason == "Timestep too small" else SimulationFailed
        raise failure(f"{name} failed ({reason}); see {log}")
    return text


def values(text):
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def command(main):
    """Run a command bench's main; a failed simulation or a missing or garbled file exits non-zero."""
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
