"""Parameters of the real-number model (rtl/daecol_model.sv) from transistor waveforms, and runs of the
calibration logic on the model in Icarus."""

import bisect
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import logic

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
CODES = 16

# The wordline's rise that the foot fit allows, ns
FOOT_RISE_MAX_NS = 0.3

# Points of the foot fit's grids over the window and over the rise
FOOT_GRID = 48
FOOT_GRID_RISE = 15

# Parabolas of the foot fit with no more points than this are summed point by point
FOOT_FEW_POINTS = 16

# Words whose half-cells have their own ramp in the model, the ones the calibration reads
CELL_WORDS = 2

# Splits of the driver's resolve deck (benches/resolve.sp), volts
RESOLVE_SPLITS = (0.05, 0.1, 0.2, 0.4)


def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    n = len(xs)
    if n < 2:
        raise ValueError("a line needs two points or more")
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("the points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def foot(t, r, t_wl, t_r):
    """Split (V) at t (ns) of a cell whose current ramps from 0 to full over the wordline's rise t_r after t_wl,
    with r its full rate (V/ns), leakage aside."""
    if t <= t_wl:
        return 0.0
    if t < t_wl + t_r:
        return r * (t - t_wl) ** 2 / (2 * t_r)
    return r * (t - t_wl - t_r / 2)


class FootSums:
    """Running sums over time-ordered (t, y) points, so that the least-squares rate of a trial foot and what it
    leaves unexplained come from a few differences instead of a pass over the points."""

    def __init__(self, times, values):
        self.times, self.values = times, values
        self.sums = {key: [0.0] for key in ("1", "t", "tt", "ttt", "tttt", "y", "yt", "ytt")}
        for t, y in zip(times, values):
            for key, term in (("1", 1.0), ("t", t), ("tt", t * t), ("ttt", t ** 3), ("tttt", t ** 4), ("y", y),
                              ("yt", y * t), ("ytt", y * t * t)):
                self.sums[key].append(self.sums[key][-1] + term)
        self.yy = sum(y * y for y in values)

    def between(self, key, first, last):
        return self.sums[key][last] - self.sums[key][first]

    def fit(self, t_wl, t_r):
        """r of y = foot(t; r, t_wl, t_r) and the squared error left, or None where no rising fit exists."""
        opened = bisect.bisect_right(self.times, t_wl)
        risen = max(bisect.bisect_left(self.times, t_wl + t_r), opened)
        yg = gg = 0.0

        # parabola, g = (t - a)^2 / (2 t_r)
        # A short one is summed point by point, because the expanded sums of a rise much shorter than the
        # sample step are lost to rounding.
        if risen - opened > FOOT_FEW_POINTS:
            a = t_wl
            part = lambda key: self.between(key, opened, risen)
            yg += (part("ytt") - 2 * a * part("yt") + a * a * part("y")) / (2 * t_r)
            gg += (part("tttt") - 4 * a * part("ttt") + 6 * a * a * part("tt") - 4 * a ** 3 * part("t")
                   + a ** 4 * part("1")) / (4 * t_r * t_r)
        else:
            for t, y in zip(self.times[opened:risen], self.values[opened:risen]):
                g = (t - t_wl) ** 2 / (2 * t_r)
                yg += y * g
                gg += g * g

        # line, g = t - b
        b = t_wl + t_r / 2
        part = lambda key: self.between(key, risen, len(self.times))
        yg += part("yt") - b * part("y")
        gg += part("tt") - 2 * b * part("t") + b * b * part("1")

        if gg <= 0 or yg <= 0:
            return None
        return yg / gg, self.yy - yg * yg / gg


def golden_minimum(function, low, high, tolerance=1e-6):
    """Abscissa of the least value of a function that falls then rises between low and high. On a flat stretch
    it keeps to the low side."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    value_a, value_b = function(a), function(b)
    while high - low > tolerance:
        if value_a <= value_b:
            high, b, value_b = b, a, value_a
            a = high - ratio * (high - low)
            value_a = function(a)
        else:
            low, a, value_a = a, b, value_b
            b = low + ratio * (high - low)
            value_b = function(b)
    return (low + high) / 2


def fit_foot(points, v_leak, high_v):
    """(r, t_wl, t_r) of split + v_leak = foot(t; r, t_wl, t_r), least squares over the time-ordered points
    (t in ns from the clock edge, split in V) up to the first that reaches high_v. The points should start
    before the wordline opens."""
    window = []
    for t, s in points:
        if window and t <= window[-1][0]:
            raise ValueError("the foot's samples do not rise in time")
        window.append((t, s))
        if s >= high_v:
            break
    else:
        raise ValueError(f"the split never reaches {high_v * 1e3:.0f} mV")
    if len(window) < 5:
        raise ValueError(f"the split reaches {high_v * 1e3:.0f} mV within {len(window)} samples, fewer than 5")

    # Times count back from the window's end, where the foot lies, to keep the sums of t^4 clear of rounding.
    end = window[-1][0]
    sums = FootSums([t - end for t, _ in window], [s + v_leak for _, s in window])
    span = end - window[0][0]

    def error(t_wl, t_r):
        found = sums.fit(t_wl, t_r)
        return math.inf if found is None else found[1]

    def fitted_start(t_r):
        """Best t_wl for this rise and its error."""
        step = span / FOOT_GRID
        start = min((step * i - span for i in range(FOOT_GRID + 1)), key=lambda t_wl: error(t_wl, t_r))
        start = golden_minimum(lambda t_wl: error(t_wl, t_r), max(start - step, -span), min(start + step, 0.0))
        return start, error(start, t_r)

    # Rise on a grid, each with its own best start, then refined. Rises that outlast the window fit equally
    # well, so of the grid's best within rounding the shortest is taken.
    step = FOOT_RISE_MAX_NS / FOOT_GRID_RISE
    errors = [fitted_start(step * k)[1] for k in range(FOOT_GRID_RISE + 1)]
    least = min(errors)
    t_r = step * next(k for k, value in enumerate(errors) if value <= least + 1e-9 * abs(least))
    t_r = golden_minimum(lambda rise: fitted_start(rise)[1], max(t_r - step, 0.0), min(t_r + step, FOOT_RISE_MAX_NS))
    t_wl, least = fitted_start(t_r)
    if least == math.inf:
        raise ValueError("the split does not rise after the wordline")
    r, _ = sums.fit(t_wl, t_r)

    # A split that passes high_v before the wordline has risen fixes only r / t_r. We take the shortest rise
    # that covers the samples, so the current stops growing at the last one instead of growing on unseen.
    if t_wl + t_r > 0:
        scale = -t_wl / t_r
        r, t_r = r * scale, t_r * scale
    return r, t_wl + end, t_r


def resolve_fit(splits, delays, v_half):
    """tau and the fixed part t0 (ns) of delay = tau ln(v_half / split) + t0."""
    if len(splits) != len(delays) or len(splits) < 2 or min(splits) <= 0:
        raise ValueError("the resolve fit needs two positive splits or more, one delay each")
    tau, t0 = fit_line([math.log(v_half / s) for s in splits], delays)
    if tau <= 0:
        raise ValueError(f"the driver resolves slower from a larger split (tau {tau:.4f} ns)")
    return tau, t0


def output_delay(outputs, tau, v_half):
    """t_out (ns) from (SAE-to-Q delay in ns, split at SAE in V) of a read's columns: what is left of each delay
    once the driver's resolve term is taken out, averaged."""
    if not outputs:
        raise ValueError("no SAE-to-Q delay to take t_out from")
    return sum(delay - tau * math.log(v_half / max(abs(split), 1e-4)) for delay, split in outputs) / len(outputs)


@dataclass
class Parameters:
    """Terms of rtl/daecol_model.sv. Times are ns from CLK 50%, r in V/ns. cell_r, cell_t_wl and cell_t_r serve
    the two words of cell_words (0 and 1, or 0 and 63 in daecol64), indexed [place in cell_words][stored bit][column],
    and r, t_wl and t_r by column serve the other words."""
    vdd: float
    v_leak: float
    tau: float
    t_out: float
    t_sae: list
    t_dec: list
    r: list
    t_wl: list
    t_r: list
    cell_r: list
    cell_t_wl: list
    cell_t_r: list
    o: list = field(default_factory=lambda: [0.0] * BITS)
    cell_words: tuple = (0, 1)

    @property
    def v_half(self):
        return self.vdd / 2

    def ramp(self, column, word, stored):
        if word in self.cell_words:
            place = self.cell_words.index(word)
            return (self.cell_r[place][stored][column], self.cell_t_wl[place][stored][column],
                    self.cell_t_r[place][stored][column])
        return self.r[column], self.t_wl[column], self.t_r[column]

    def split(self, column, code, word, stored):
        return foot(self.t_dec[code], *self.ramp(column, word, stored)) - self.v_leak

    def text(self, source):
        numbers = lambda values: " ".join(f"{v:.6g}" for v in values)
        lines = [f"# {source}", f"v_leak {self.v_leak:.6g}", f"tau {self.tau:.6g}", f"t_out {self.t_out:.6g}",
                 f"v_half {self.v_half:.6g}"]
        for name in ("t_sae", "t_dec", "o", "r", "t_wl", "t_r"):
            lines.append(f"{name} {numbers(getattr(self, name))}")
        for name in ("r", "t_wl", "t_r"):
            cells = getattr(self, f"cell_{name}")
            lines += [f"{name}_w{word}_s{stored} {numbers(cells[place][stored])}"
                      for place, word in enumerate(self.cell_words) for stored in (0, 1)]
        return "\n".join(lines + [""])

    def read_margin(self, code):
        """Least margin (V) of the calibration's reads at code over the half-cells of the cell words in both
        stored values, as the model decides it: the split less the offset against it, negative where the model
        reads a bit wrong."""
        return min(self.split(j, code, word, stored) - (1 if stored else -1) * self.o[j]
                   for word in self.cell_words for stored in (0, 1) for j in range(BITS))

    def check(self):
        if len(self.t_sae) != CODES or len(self.t_dec) != CODES:
            raise ValueError("t_sae and t_dec need 16 codes")
        if any(len(values) != BITS for values in (self.o, self.r, self.t_wl, self.t_r)):
            raise ValueError("o, r, t_wl and t_r need 16 columns")
        for name in ("cell_r", "cell_t_wl", "cell_t_r"):
            table = getattr(self, name)
            if len(table) != CELL_WORDS or any(len(pair) != 2 or any(len(values) != BITS for values in pair)
                                               for pair in table):
                raise ValueError(f"{name} needs 16 columns for each stored value of its two words")
        if len(self.cell_words) != CELL_WORDS or self.cell_words[0] != 0 or self.cell_words[1] <= 0:
            raise ValueError(f"the cell words {self.cell_words} are not word 0 and one word above it")
        for name in ("t_sae", "t_dec"):
            times = getattr(self, name)
            if times[0] <= 0 or any(b <= a for a, b in zip(times, times[1:])):
                raise ValueError(f"{name} does not start after the clock edge and rise with the code")
        every = lambda table: [x for pair in table for values in pair for x in values]
        if min(self.r + every(self.cell_r)) <= 0 or self.tau <= 0:
            raise ValueError("r and tau must be positive")
        if min(self.t_r + every(self.cell_t_r)) < 0:
            raise ValueError("t_r must not be negative")


# the calibration logic on the model, in Icarus

MODEL_SOURCES = ["rtl/daecol_model.sv", "rtl/daecol_cal.sv", "benches/model_top.sv"]


def parse_figures(text):
    """name = number lines of a run's output."""
    figures = {}
    for line in text.split("\n"):
        found = re.match(r"^\s*([a-z_0-9]+) = (\S+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def run_model_top(folder, plusargs, log, words=16):
    """model_top of this many words compiled and run in folder with these plusargs; its output is written to the log
    file there, and a failed run raises. Returns the standard output."""
    folder = Path(folder)
    binary = folder / ("model.vvp" if words == 16 else f"model{words}.vvp")
    logic.compile_bench(binary, [ROOT / source for source in MODEL_SOURCES], [f"model_top.WORDS={words}"])
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder, timeout=600)
    output = done.stdout + done.stderr
    (folder / log).write_text(output)
    if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output, re.I):
        raise RuntimeError(f"the model run failed: {output.strip()[-400:]}")
    return done.stdout


def run_model(params_file, folder):
    """Calibration on the model with these parameters: {code_fail (absent after an error), trim, cal_error}."""
    figures = parse_figures(run_model_top(folder, [f"+params={params_file}"], "model.log"))
    missing = [name for name in ("trim", "cal_error") if name not in figures]
    if missing or (figures.get("cal_error") == 0 and "code_fail" not in figures):
        raise RuntimeError(f"the model run printed no {' or '.join(missing or ['code_fail'])}")
    return figures


# a bench's own cycles on the model, read by read

READ_LINE = re.compile(r"^read (\d+) access_ns (none|\d+\.\d+) q ([0-9a-f]{4})$")


def cycles_text(cycles, memory, q_start):
    """The cycles file of model_top's +cycles mode."""
    lines = [f"memory {word} {data:04x}" for word, data in sorted(memory.items())] + [f"q {q_start:04x}"]
    for cycle in cycles:
        if cycle.op == "read":
            line = f"read {cycle.address}"
        elif cycle.op == "write":
            line = f"write {cycle.address} {cycle.data:04x}"
        elif cycle.op == "idle":
            line = "idle"
        else:
            raise ValueError(f"no cycle kind '{cycle.op}'")
        lines.append(line if cycle.trim is None else f"{line} trim {cycle.trim}")
    return "\n".join(lines) + "\n"


def parse_reads(text, cycles):
    """{K: (access_ns or None, q)} from a cycles run's output, one line for every read of the list."""
    reads = {}
    for line in text.split("\n"):
        if not re.match(r"\s*read\b", line):
            continue
        found = READ_LINE.match(line.strip())
        if not found:
            raise RuntimeError(f"the model printed a garbled read line: '{line.strip()}'")
        k = int(found.group(1))
        if k >= len(cycles) or cycles[k].op != "read" or k in reads:
            raise RuntimeError(f"the model printed a line for cycle {k}, which is no read or was given before")
        access = None if found.group(2) == "none" else float(found.group(2))
        reads[k] = (access, int(found.group(3), 16))
    missing = [k for k, cycle in enumerate(cycles) if cycle.op == "read" and k not in reads]
    if missing:
        raise RuntimeError(f"the model printed no line for the read in cycle {missing[0]}")
    return reads


def run_cycles(params_file, folder, cycles, trim, memory, q_start, words=16):
    """The cycles on the model of this many words at code trim, or at a cycle's own trim, from preset words
    ({word: data}) and a preset Q. Returns {K: (access_ns or None, q)} for every read K of the list."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    cycles_file = Path(folder) / "model_cycles.txt"
    cycles_file.write_text(cycles_text(cycles, memory, q_start))
    plusargs = [f"+params={Path(params_file).resolve()}", f"+cycles={cycles_file.resolve()}", f"+trim={trim}"]
    return parse_reads(run_model_top(folder, plusargs, "model_cycles.log", words), cycles)
