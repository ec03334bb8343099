import json
import math
from dataclasses import asdict, dataclass, field, fields, replace

from putlock.design import BANDWIDTH, VFS

from .dither import TAPS

COMPARATORS = 7
SPREAD_OVERDRIVES = (0.002, 0.01, 0.04, 0.08)   # V, the points over which loop_delay takes edge_spread


@dataclass(frozen=True)
class Parameters:
    corner: str
    code: int
    f0_hz: float
    q: float                    # signed, negative with the poles in the right half plane
    scale_ohm: float            # R' of the node A to OUT transimpedance
    input_siemens: float        # input voltage to equivalent current at node A
    buffer_gain: float
    buffer_lag_s: float
    cubic_per_v2: float         # a3, referred to the resonator output
    thresholds_v: tuple         # at the flash input, comparator i drives D_i and cell i
    cell_currents_a: tuple
    edge_table: tuple           # (overdrive_v, delay_s) from the clock edge to 50% of a cell step, signed
    resonator_lag_s: float      # the resonator's phase lag at f0 against Z_A, as a delay of the DAC pulse
    noise_v2_per_hz: float      # input-referred, an estimate from .noise
    dither_v: tuple             # differential flash-input weights of taps q1, q3, q4, q6, each at +1 against its mean
    runs: dict = field(default_factory=dict)
    seed: object = None         # the mismatch sample, or None for nominal devices

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a name")
        if isinstance(self.code, bool) or not isinstance(self.code, int) or not 0 <= self.code <= 15:
            raise ValueError(f"code {self.code!r} is not a trim code from 0 to 15")

        if self.seed is not None and (isinstance(self.seed, bool) or not isinstance(self.seed, int)):
            raise ValueError(f"seed {self.seed!r} is not a sample number")
        for name in ("f0_hz", "q", "scale_ohm", "input_siemens", "buffer_gain", "buffer_lag_s", "cubic_per_v2",
                     "resonator_lag_s", "noise_v2_per_hz"):
            object.__setattr__(self, name, finite(getattr(self, name), name))
        object.__setattr__(self, "thresholds_v", finite_row(self.thresholds_v, "thresholds_v"))
        object.__setattr__(self, "cell_currents_a", finite_row(self.cell_currents_a, "cell_currents_a"))
        object.__setattr__(self, "dither_v", finite_row(self.dither_v, "dither_v", len(TAPS)))

        for name in ("f0_hz", "scale_ohm", "input_siemens", "buffer_gain"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if abs(self.q) <= 0.5:
            raise ValueError(f"|q| = {abs(self.q)} gives real poles, not a resonator")
        if self.noise_v2_per_hz < 0:
            raise ValueError("noise_v2_per_hz cannot be negative")
        if any(high <= low for low, high in zip(self.thresholds_v, self.thresholds_v[1:])):
            raise ValueError(f"thresholds_v must ascend: {self.thresholds_v}")
        if min(self.cell_currents_a) <= 0:
            raise ValueError(f"every cell current must be positive: {self.cell_currents_a}")

        object.__setattr__(self, "edge_table", checked_table(self.edge_table))
        earliest = self.buffer_lag_s + self.resonator_lag_s + min(delay for _, delay in self.edge_table)
        if earliest < 0:
            raise ValueError(f"a DAC edge would come {-earliest * 1e12:.0f} ps before its own decision")
        if not isinstance(self.runs, dict) or not all(isinstance(key, str) and isinstance(value, str)
                                                      for key, value in self.runs.items()):
            raise ValueError("runs must map parameter names to run names")

    # LOOP FIGURES
    @property
    def unit_current_a(self):
        return sum(self.cell_currents_a) / COMPARATORS

    @property
    def step_v(self):
        """Least-squares step of the thresholds."""
        middle = (COMPARATORS - 1) / 2
        offsets = [index - middle for index in range(COMPARATORS)]
        mean = sum(self.thresholds_v) / COMPARATORS
        return sum(o * (t - mean) for o, t in zip(offsets, self.thresholds_v)) / sum(o * o for o in offsets)

    @property
    def input_noise_dbfs(self):
        """The input-referred noise in the channel against a full-scale sine."""
        return 10 * math.log10(self.noise_v2_per_hz * BANDWIDTH / (VFS ** 2 / 2))

    @property
    def loop_k(self):
        return self.buffer_gain * self.scale_ohm * 2 * self.unit_current_a / self.step_v

    def delay_s(self, overdrive):
        """Clock edge to 50% of a cell step, interpolated in log10 of the overdrive among the rows of the same
        sign (all rows by magnitude where the table has none of that sign) and clamped at the table's ends."""
        if not math.isfinite(overdrive):
            raise ValueError(f"an overdrive of {overdrive} has no delay")
        size = abs(overdrive)
        table = sorted((abs(level), delay) for level, delay in self.edge_table if (level > 0) == (overdrive > 0))
        if not table:
            table = sorted((abs(level), delay) for level, delay in self.edge_table)
        if size <= table[0][0]:
            return table[0][1]
        if size >= table[-1][0]:
            return table[-1][1]
        position = math.log10(size)
        for (low, early), (high, late) in zip(table, table[1:]):
            if size <= high:
                if high == low:
                    return (early + late) / 2
                fraction = (position - math.log10(low)) / (math.log10(high) - math.log10(low))
                return early + fraction * (late - early)
        raise AssertionError("unreachable")

    def edge_spread_s(self):
        """rms of the edge delay about its mean over the overdrives of the loop_delay sweep."""
        delays = [self.delay_s(sign * overdrive) for overdrive in SPREAD_OVERDRIVES for sign in (1, -1)]
        mean = sum(delays) / len(delays)
        return math.sqrt(sum((delay - mean) ** 2 for delay in delays) / len(delays))

    def with_edge_spread(self, spread_s):
        """The same table stretched about its mean delay at the sweep's overdrives to the given rms."""
        present = self.edge_spread_s()
        if present == 0:
            raise ValueError("a flat edge table has no spread to stretch")
        mean = sum(self.delay_s(sign * overdrive) for overdrive in SPREAD_OVERDRIVES
                   for sign in (1, -1)) / (2 * len(SPREAD_OVERDRIVES))
        ratio = spread_s / present
        table = tuple((overdrive, mean + (delay - mean) * ratio) for overdrive, delay in self.edge_table)
        if min(delay for _, delay in table) < 0:
            raise ValueError(f"a spread of {spread_s * 1e12:.0f} ps rms needs negative delays")
        return replace(self, edge_table=table)

    # JSON
    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ValueError("parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        missing = sorted(names - data.keys() - {"seed"})
        unknown = sorted(data.keys() - names)
        if missing:
            raise ValueError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**data)

    def to_dict(self):
        data = asdict(self)
        data["thresholds_v"] = list(self.thresholds_v)
        data["cell_currents_a"] = list(self.cell_currents_a)
        data["dither_v"] = list(self.dither_v)
        data["edge_table"] = [list(row) for row in self.edge_table]
        return data

    @classmethod
    def load(cls, path):
        with open(path) as file:
            try:
                data = json.load(file)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path} is not JSON: {error}") from None
        return cls.from_dict(data)

    def save(self, path):
        with open(path, "w") as file:
            json.dump(self.to_dict(), file, indent=2)
            file.write("\n")


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def finite_row(values, name, count=COMPARATORS):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ValueError(f"{name} must hold {count} numbers")
    return tuple(finite(value, name) for value in values)


def checked_table(rows):
    if not isinstance(rows, (list, tuple)) or not rows:
        raise ValueError("the edge table is empty")
    table = []
    for row in rows:
        if not isinstance(row, (list, tuple)) or len(row) != 2:
            raise ValueError(f"an edge table row must be [overdrive_v, delay_s], not {row!r}")
        overdrive, delay = finite(row[0], "edge table overdrive"), finite(row[1], "edge table delay")
        if overdrive == 0 or delay < 0:
            raise ValueError(f"edge table row {row!r} needs an overdrive other than zero and a delay of at least zero")
        table.append((overdrive, delay))
    table.sort()
    if any(high[0] == low[0] for low, high in zip(table, table[1:])):
        raise ValueError("the edge table repeats an overdrive")
    return tuple(table)
