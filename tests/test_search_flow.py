"""The command benches' flow on a stand-in for ngspice: reads pass from code 3 on, SAE fires 0.5 ns plus
0.1 ns a code after the edge, and the low bitline falls at 1 mV/ps from the wordline, column 7 at 0.8 mV/ps."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro as m  # noqa: E402
import search  # noqa: E402

VDD = 1.2
PASSING = 3


def step(t, before, after, end=40e-9):
    return ([0.0, t, t + 20e-12, end], [before, before, after, after])


class StandIn(search.Bench):
    def __init__(self):
        self.vdd, self.cycles, self.runs = VDD, 0, 0

    def simulate(self, cycles, trim, memory, q_start, probes, timing=None):
        timing = timing or m.Timing()
        self.cycles += len(cycles)
        end = timing.rise(len(cycles)) * 1e-9
        expected = m.expected_reads(cycles, memory, q_start)
        sae_times, sae_values = [0.0], [0.0]
        words = {}
        for k, (cycle, (want, is_read)) in enumerate(zip(cycles, expected)):
            code = trim if cycle.trim is None else cycle.trim
            rise = timing.rise(k) * 1e-9
            if is_read:
                fire = rise + (0.5 + 0.1 * code) * 1e-9
                sae_times += [fire, fire + 20e-12, fire + 0.5e-9, fire + 0.52e-9]
                sae_values += [0.0, VDD, VDD, 0.0]
                words[k] = (cycle.address, rise + 0.6e-9, fire)
        sae_times.append(end)
        sae_values.append(0.0)
        waves = {"xdut.sae": (sae_times, sae_values)}
        changes = [(0.0, q_start), *q_changes(cycles, expected, timing, trim)]
        for j in range(m.BITS):
            times, values = [], []
            for t, word in changes:
                level = VDD * m.bit(word, j)
                if values and values[-1] != level:
                    times.append(t)
                    values.append(values[-1])
                times.append(t + (20e-12 if values else 0.0))
                values.append(level)
            times.append(end)
            values.append(values[-1])
            waves[f"q{j}"] = (times, values)
        for name in probes:
            if name.startswith("xdut.wl"):
                address = int(name[7:])
                times, values = [0.0], [0.0]
                for k, (word, on, fire) in sorted(words.items()):
                    if word == address:
                        times += [on, on + 50e-12, fire + 0.2e-9, fire + 0.25e-9]
                        values += [0.0, VDD, VDD, 0.0]
                waves[name] = (times + [end], values + [0.0])
            elif name in ("xdut.pch_b", "xdut.wr"):
                waves[name] = ([0.0, end], [VDD, VDD] if name == "xdut.pch_b" else [0.0, 0.0])
            elif ".xcol" in name:
                column, side = name.split(".")[1][4:], name.split(".")[2]
                slope = (0.8 if column == "7" else 1.0) * 1e9  # volts a second
                times, values = [0.0], [VDD]
                for k, (word, on, fire) in sorted(words.items()):
                    stored = m.bit(memory[word], int(column))
                    low = "blb" if stored else "bl"
                    if side == low:
                        times += [on, fire + 0.25e-9, fire + 0.3e-9]
                        values += [VDD, VDD - slope * (fire + 0.25e-9 - on), VDD]
                waves[name] = (times + [end], values + [VDD])
        return waves, timing


def q_changes(cycles, expected, timing, trim):
    for k, (cycle, (want, is_read)) in enumerate(zip(cycles, expected)):
        code = trim if cycle.trim is None else cycle.trim
        if is_read and code >= PASSING:
            yield timing.rise(k) * 1e-9 + 1.5e-9, want


def test_calibration_and_split_on_the_stand_in(capsys):
    bench = StandIn()
    bench.split()
    out = capsys.readouterr().out
    assert "code_fail = 2" in out
    assert "trim = 4" in out
    # SAE 50% at code 4 comes 0.31 ns after the wordline, and column 7 slews at 0.8 mV/ps; a code is 0.1 ns
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert float(figures["split_mv"]) == pytest.approx(0.8 * 310, rel=0.01)
    assert float(figures["step_mv"]) == pytest.approx(0.8 * 100, rel=0.01)
    assert float(figures["bitline_slew_mv_per_ps"]) == pytest.approx(0.8, rel=0.02)


def test_access_on_the_stand_in(capsys):
    bench = StandIn()
    bench.access()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert float(figures["access_ns"]) == pytest.approx(1.5, abs=0.05)
    assert figures["access_correct_bits"] == str(6 * m.BITS)


def test_calibrated_pattern_on_the_stand_in(capsys):
    StandIn().calibrated()
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert figures["correct_bits"] == "512"
    assert figures["q_write_changes"] == "0"
    assert figures["code15_reads_right"] == "1"
    assert float(figures["pch_margin_ps"]) > 0
