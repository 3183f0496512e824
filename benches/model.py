"""Parameters of the real-number model (rtl/daecol_model.sv) from transistor waveforms, and runs of the
calibration logic on the model in Icarus."""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import logic

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
CODES = 16

# The part of the bitline ramp that decides a read: the split between these levels, past the wordline's own rise
# and before the cell's current sags.
RAMP_LOW_V = 0.02
RAMP_HIGH_V = 0.15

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


def ramp_window(times, splits, start, stop):
    """Samples of one split waveform (seconds, volts) inside the deciding part of the ramp, between start and
    stop (seconds). Only the first rise through the window counts."""
    points = []
    for t, s in zip(times, splits):
        if t < start or t > stop:
            continue
        if s > RAMP_HIGH_V:
            break
        if s >= RAMP_LOW_V:
            points.append((t, s))
    if len(points) < 3:
        raise ValueError(f"the split never ramps through {RAMP_LOW_V * 1e3:.0f} to {RAMP_HIGH_V * 1e3:.0f} mV "
                         f"with three samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return points


def ramp_start(points):
    """Time (ns) at which the straight line through the ramp's points crosses zero split."""
    slope, intercept = fit_line([t * 1e9 for t, _ in points], [s for _, s in points])
    if slope <= 0:
        raise ValueError("the split falls through the window")
    return -intercept / slope


def ramp_rate(points, t_wl, v_leak):
    """r (V/ns) of s = r (t - t_wl) - v_leak through the ramp's points, with t_wl (ns) and v_leak (V) fixed."""
    num = sum((s + v_leak) * (t * 1e9 - t_wl) for t, s in points)
    den = sum((t * 1e9 - t_wl) ** 2 for t, _ in points)
    if den == 0 or num <= 0:
        raise ValueError("the ramp's points do not rise after the wordline")
    return num / den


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
    vdd: float
    t_wl: float
    v_leak: float
    tau: float
    t_out: float
    t_sae: list
    r: list
    o: list = field(default_factory=lambda: [0.0] * BITS)

    @property
    def v_half(self):
        return self.vdd / 2

    def split(self, column, code):
        return self.r[column] * (self.t_sae[code] - self.t_wl) - self.v_leak

    def text(self, source):
        numbers = lambda values: " ".join(f"{v:.6g}" for v in values)
        return "\n".join([f"# {source}", f"t_wl {self.t_wl:.6g}", f"v_leak {self.v_leak:.6g}",
                          f"tau {self.tau:.6g}", f"t_out {self.t_out:.6g}", f"v_half {self.v_half:.6g}",
                          f"t_sae {numbers(self.t_sae)}", f"r {numbers(self.r)}", f"o {numbers(self.o)}", ""])

    def read_margin(self, code):
        """Least margin (V) of a read at code over the columns and both stored values, as the model decides it:
        the split less the offset against it, negative where the model reads a bit wrong."""
        return min(self.split(j, code) - abs(self.o[j]) for j in range(BITS))

    def check(self):
        if len(self.t_sae) != CODES or len(self.r) != BITS or len(self.o) != BITS:
            raise ValueError("t_sae needs 16 codes, r and o 16 columns")
        if self.t_sae[0] <= 0 or any(b <= a for a, b in zip(self.t_sae, self.t_sae[1:])):
            raise ValueError("t_sae does not start after the clock edge and rise with the code")
        if min(self.r) <= 0 or self.tau <= 0:
            raise ValueError("r and tau must be positive")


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


def run_model(params_file, folder, access=False):
    """Calibration on the model with these parameters: {code_fail (absent after an error), trim, cal_error,
    and model_access_ns with access}."""
    folder = Path(folder)
    binary = folder / "model.vvp"
    logic.compile_bench(binary, [ROOT / source for source in MODEL_SOURCES])
    command = ["vvp", "-n", str(binary), f"+params={params_file}"] + (["+access"] if access else [])
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / ("model_access.log" if access else "model.log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", done.stdout + done.stderr, re.I):
        raise RuntimeError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    figures = parse_figures(done.stdout)
    needed = ["trim", "cal_error"] + (["model_access_ns"] if access else [])
    missing = [name for name in needed if name not in figures]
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


def run_cycles(params_file, folder, cycles, trim, memory, q_start):
    """The cycles on the model at code trim, or at a cycle's own trim, from preset words ({word: data}) and a
    preset Q. Returns {K: (access_ns or None, q)} for every read K of the list."""
    folder = Path(folder)
    binary = folder / "model.vvp"
    logic.compile_bench(binary, [ROOT / source for source in MODEL_SOURCES])
    cycles_file = folder / "model_cycles.txt"
    cycles_file.write_text(cycles_text(cycles, memory, q_start))
    command = ["vvp", "-n", str(binary), f"+params={Path(params_file).resolve()}", f"+cycles={cycles_file.resolve()}",
               f"+trim={trim}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=600)
    output = done.stdout + done.stderr
    (folder / "model_cycles.log").write_text(output)
    if done.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output, re.I):
        raise RuntimeError(f"the model's cycles run failed: {output.strip()[-400:]}")
    return parse_reads(done.stdout, cycles)
