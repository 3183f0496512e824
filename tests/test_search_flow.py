"""The command benches' flow on a stand-in for ngspice: reads pass from code 2 on, SAE fires 0.5 ns plus
0.1 ns a code after the edge, the wordline is up 0.65 ns after it and the low bitline falls at 1 mV/ps from
there, column 7 at 0.8 mV/ps. Q follows SAE by 0.31 ns (50%), and driver j flips at (j - 8) mV when its
bitlines are held. The calibration runs on the real model in Icarus."""

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro as m  # noqa: E402
import search  # noqa: E402

VDD = 1.2
PASSING = 2
WORDLINE_NS, RAMP_NS = 0.6, 0.65
TAU, FIXED = 0.02, 0.08

if not (shutil.which("iverilog") and shutil.which("vvp")):
    raise RuntimeError("iverilog and vvp are needed for the calibration on the model")


@pytest.fixture(autouse=True)
def decision_at_half(monkeypatch):
    """The stand-in's SAE rises in 20 ps, so its decision level is taken at half the supply."""
    monkeypatch.setattr(search, "DECISION_LEVEL", {("stand-in", 27): 0.5})
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)


def step(t, before, after, end=40e-9):
    return ([0.0, t, t + 20e-12, end], [before, before, after, after])


class StandIn(search.Bench):
    def __init__(self, folder, passing=PASSING, shift=0.0):
        self.vdd, self.cycles, self.runs = VDD, 0, 0
        self.folder, self.mismatch, self.passing, self.shift = Path(folder), False, passing, shift
        self.netlist = (Path(__file__).resolve().parent / "cases" / "column_flat.spice").read_text()
        self.context = {"corner": "stand-in", "temp": "27"}

    def block_run(self, stem, deck):
        if deck == "line.sp":
            return {f"sae_ps_{c}": 300.0 + 100.0 * c for c in range(m.CODES)}
        splits = [0.025, 0.05, 0.1, 0.2]
        figures = {f"split_mv_{k}": s * 1e3 for k, s in enumerate(splits)}
        figures |= {f"resolve_ps_{k}": (TAU * math.log(VDD / 2 / s) + FIXED) * 1e3 for k, s in enumerate(splits)}
        return figures

    def simulate(self, cycles, trim, memory, q_start, probes, timing=None, top=None):
        timing = timing or m.Timing()
        self.cycles += len(cycles)
        end = timing.rise(len(cycles)) * 1e-9
        expected = m.expected_reads(cycles, memory, q_start)
        if top is not None:
            self.floating_runs = getattr(self, "floating_runs", 0) + 1
            # bitlines held at BL - BLB = split: driver j reads 1 above its flip point
            splits = [float(x) for x in re.findall(r"split=(\S+)", top[2])]
            held = sum(1 << j for j, split in enumerate(splits) if split > offset(j) + self.shift)
            expected = [(held, True)] * len(cycles)
        stored = dict(memory)
        sae_times, sae_values = [0.0], [0.0]
        reads, changes = {}, [(0.0, q_start)]
        for k, (cycle, (want, is_read)) in enumerate(zip(cycles, expected)):
            code = trim if cycle.trim is None else cycle.trim
            rise = timing.rise(k) * 1e-9
            if cycle.op == "write":
                stored[cycle.address] = cycle.data
            if is_read:
                fire = rise + (0.5 + 0.1 * code) * 1e-9
                sae_times += [fire - 10e-12, fire + 10e-12, fire + 0.5e-9, fire + 0.52e-9]
                sae_values += [0.0, VDD, VDD, 0.0]
                reads[k] = (cycle.address, rise, fire, stored[cycle.address])
                passing = self.passing if memory.get(0) == m.CHECKERBOARD else getattr(self, "passing_inverse", self.passing)
                if code >= passing or top is not None:
                    changes.append((fire + 0.3e-9, want))
        sae_times.append(end)
        sae_values.append(0.0)
        waves = {"xdut.sae": (sae_times, sae_values)}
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
                for k, (word, rise, fire, _) in sorted(reads.items()):
                    if word == address:
                        on = rise + WORDLINE_NS * 1e-9
                        times += [on, on + 50e-12, fire + 0.2e-9, fire + 0.25e-9]
                        values += [0.0, VDD, VDD, 0.0]
                waves[name] = (times + [end], values + [0.0])
            elif name in ("xdut.pch_b", "xdut.wr"):
                waves[name] = ([0.0, end], [VDD, VDD] if name == "xdut.pch_b" else [0.0, 0.0])
            elif ".xcol" in name and top is not None:
                # floating bitlines at the split that the sources set
                column, side = int(name.split(".")[1][4:]), name.split(".")[2]
                split = float(re.search(rf"^xcol{column} .* split=(\S+)", top[2], re.M).group(1))
                split -= getattr(self, "floating_loss", 0.0)
                waves[name] = ([0.0, end], [VDD + split / 2 * (1 if side == "bl" else -1)] * 2)
            elif ".xcol" in name:
                column, side = name.split(".")[1][4:], name.split(".")[2]
                slope = (0.8 if column == "7" else 1.0) * 1e9  # volts a second
                times, values = [0.0], [VDD]
                for k, (word, rise, fire, data) in sorted(reads.items()):
                    low = "blb" if m.bit(data, int(column)) else "bl"
                    if side == low:
                        on = rise + RAMP_NS * 1e-9
                        times += [on, fire + 0.25e-9, fire + 0.3e-9]
                        values += [VDD, VDD - slope * (fire + 0.25e-9 - on), VDD]
                waves[name] = (times + [end], values + [VDD])
        return waves, timing


def offset(column):
    return (column - 8) * 1e-3


def figures_of(out):
    return dict(line.split(" = ") for line in out.split("\n") if " = " in line and not line.startswith("note"))


def test_model_parameters_on_the_stand_in(tmp_path, capsys):
    params = StandIn(tmp_path).parameters()
    # the stand-in's ramp has no foot: it starts at 0.65 ns on every half-cell
    assert params.t_wl == pytest.approx([RAMP_NS] * m.BITS, abs=2e-3)
    assert params.t_r == pytest.approx([0.0] * m.BITS, abs=4e-3)
    assert params.v_leak == pytest.approx(0.0, abs=1e-3)
    assert params.r[0] == pytest.approx(1.0, rel=0.01)
    assert params.r[7] == pytest.approx(0.8, rel=0.01)
    for word in (0, 1):
        for stored in (0, 1):
            assert params.cell_r[word][stored][7] == pytest.approx(0.8, rel=0.01)
            assert params.cell_r[word][stored][8] == pytest.approx(1.0, rel=0.01)
            assert params.cell_t_wl[word][stored][3] == pytest.approx(RAMP_NS, abs=2e-3)
    assert params.t_sae[0] == pytest.approx(0.5, abs=2e-3)
    assert params.t_sae[15] == pytest.approx(2.0, abs=2e-3)
    # the stand-in's SAE rises in 20 ps and decides at its half
    assert params.t_dec == pytest.approx(params.t_sae, abs=1e-3)
    assert params.tau == pytest.approx(TAU, rel=1e-3)
    # Q's 50% lies 0.31 ns after SAE, and the code-15 split is 1.35 V (column 7: 1.08 V)
    t_out = [0.31 - TAU * math.log(VDD / 2 / (1.35 * (0.8 if j == 7 else 1.0))) for j in range(m.BITS)]
    assert params.t_out == pytest.approx(sum(t_out) / len(t_out), abs=2e-3)
    assert params.o == pytest.approx([offset(j) for j in range(m.BITS)], abs=1.01 * search.NOMINAL_OFFSET_RANGE_V * 2 ** -search.NOMINAL_OFFSET_STEPS)
    figures = figures_of(capsys.readouterr().out)
    assert figures["code15_reads_right"] == "1"
    assert float(figures["offset_mean_mv"]) == pytest.approx(-0.5, abs=1.3)


@pytest.mark.parametrize("shift_mv", [12.0, -12.0])
def test_offsets_bench_on_the_stand_in(tmp_path, capsys, shift_mv):
    bench = StandIn(tmp_path, shift=shift_mv * 1e-3)
    bench.mismatch = True
    bench.offset_bench()
    figures = figures_of(capsys.readouterr().out)
    # five halvings of +-40 mV leave each offset within 1.25 mV
    for j in range(m.BITS):
        assert float(figures[f"offset_mv_{j}"]) == pytest.approx(j - 8 + shift_mv, abs=1.26)
    assert float(figures["offset_mean_mv"]) == pytest.approx(shift_mv - 0.5, abs=1.26)
    assert bench.floating_runs == search.OFFSET_STEPS


def test_offsets_are_read_on_the_floating_bitlines(tmp_path):
    # bitlines that keep the split they were let go at give the bisected flip points back; bitlines that lose
    # 3 mV of it by the decision instant give the flip points less 3 mV
    plan = lambda code: (2.5 + 0.1 * code, 0.4 + 0.1 * code, [VDD] * m.BITS)
    exact, sense = StandIn(tmp_path).offsets(plan, 0.04, 5)
    assert exact == pytest.approx([offset(j) for j in range(m.BITS)], abs=1.26e-3)
    # each step runs at its own code, and SAE's time there comes back: 0.5 ns plus 0.1 ns a code
    assert sorted(sense) == sorted(search.OFFSET_CODES[:5])
    for code, (half, decision) in sense.items():
        assert half == pytest.approx(0.5 + 0.1 * code, abs=1e-3)
        assert decision == pytest.approx(half, abs=1e-3)
    shrink = StandIn(tmp_path)
    shrink.floating_loss = 3e-3
    lower, _ = shrink.offsets(plan, 0.04, 5)
    assert [a - b for a, b in zip(exact, lower)] == pytest.approx([3e-3] * m.BITS, abs=1e-6)


def test_calibration_bisects_offsets_from_its_own_span(tmp_path):
    # a run without mismatch starts from +-20 mV in 4 steps, a mismatch sample from +-40 mV in 5, both to 2.5 mV
    nominal = StandIn(tmp_path)
    nominal.parameters()
    bench = StandIn(tmp_path)
    bench.mismatch = True
    params = bench.parameters()
    assert nominal.floating_runs == search.NOMINAL_OFFSET_STEPS
    assert bench.floating_runs == search.OFFSET_STEPS
    assert params.o == pytest.approx([offset(j) for j in range(m.BITS)], abs=1.26e-3)
    with pytest.raises(RuntimeError, match="outside"):
        StandIn(tmp_path, shift=15e-3).parameters()


def test_offset_outside_the_range_fails(tmp_path):
    bench = StandIn(tmp_path, shift=35e-3)
    bench.mismatch = True
    with pytest.raises(RuntimeError, match="outside"):
        bench.offset_bench()


def test_calibration_and_split_on_the_stand_in(tmp_path, capsys):
    bench = StandIn(tmp_path)
    bench.split()
    bench.finish()
    figures = figures_of(capsys.readouterr().out)
    # SAE at code 1 (0.6 ns) comes before the ramp starts and at code 2 the split is +40 mV on column 7, so f = 1
    # and the trim is 3
    assert figures["code_fail"] == "1"
    assert figures["trim"] == "3"
    assert figures["model_agrees"] == "1"
    # code 1 fails worst on column 0, whose -8.75 mV offset (as bisected) stands against a stored 0, and code 2
    # passes closest on column 7 (+40 mV less its -1.25 mV)
    assert float(figures["model_fail_margin_mv"]) == pytest.approx(8.75, abs=0.05)
    assert float(figures["model_pass_margin_mv"]) == pytest.approx(38.75, abs=0.05)
    # SAE 50% at code 3 comes 0.15 ns after the ramp starts, column 7 slews at 0.8 mV/ps, and a code is 0.1 ns
    assert float(figures["split_mv"]) == pytest.approx(0.8 * 150, rel=0.01)
    assert float(figures["step_mv"]) == pytest.approx(0.8 * 100, rel=0.01)
    # the slew counts from the wordline's 50% (25 ps before the ramp starts)
    assert float(figures["bitline_slew_mv_per_ps"]) == pytest.approx(0.8 * 150 / 175, rel=0.02)
    lines = (tmp_path / "splits_mv.txt").read_text().split("\n")
    assert lines[0] == "word column data split_mv" and len([x for x in lines[1:] if x]) == 64


def test_disagreement_fails_the_run(tmp_path, capsys):
    # transistors that pass only from code 3 on: the model's f + 1 = 2 fails on them
    bench = StandIn(tmp_path, passing=3)
    bench.split()
    figures = figures_of(capsys.readouterr().out)
    assert figures["transistors_pass_above"] == "0"
    assert figures["model_agrees"] == "0"
    # one code further up they pass, so they fail at 2; column 7 had +40 mV less its -1.25 mV offset there, which
    # the model's error (none on the stand-in) does not explain
    assert figures["transistor_code_fail"] == "2"
    assert figures["model_code_error"] == "1"
    assert float(figures["disagreement_margin_mv"]) == pytest.approx(38.75, abs=0.3)
    assert float(figures["model_split_error_mv"]) < 1.0
    with pytest.raises(SystemExit, match="not explained"):
        bench.finish()


def test_transistors_passing_at_code_0_fail_the_run(tmp_path, capsys):
    # transistors that read every code right: the check walks down from f to code 0 and fails the run
    bench = StandIn(tmp_path, passing=0)
    bench.split()
    figures = figures_of(capsys.readouterr().out)
    assert figures["transistors_fail_at_code_fail"] == "0"
    assert "transistor_code_fail" not in figures
    with pytest.raises(SystemExit, match="code 0"):
        bench.finish()


def test_access_on_the_stand_in(tmp_path, capsys):
    bench = StandIn(tmp_path)
    bench.access()
    figures = figures_of(capsys.readouterr().out)
    # Q's 50% follows SAE at code 3 (0.8 ns) by 0.31 ns
    assert float(figures["access_ns"]) == pytest.approx(1.11, abs=0.003)
    assert figures["access_correct_bits"] == str(6 * m.BITS)
    # model on column 7: 0.8 + tau ln(0.6 / (0.12 + its offset)) + t_out
    bench = StandIn(tmp_path)
    t_out = bench.parameters().t_out
    modelled = 0.8 + TAU * math.log(0.6 / (0.12 - offset(7))) + t_out
    assert float(figures["model_access_ns"]) == pytest.approx(modelled, abs=0.005)
    assert float(figures["model_error_pct"]) == pytest.approx(abs(modelled - float(figures["access_ns"])) / float(figures["access_ns"]) * 100, abs=0.1)


def test_calibrated_pattern_on_the_stand_in(tmp_path, capsys):
    StandIn(tmp_path).calibrated()
    figures = figures_of(capsys.readouterr().out)
    assert figures["correct_bits"] == "512"
    assert figures["q_write_changes"] == "0"
    assert figures["code15_reads_right"] == "1"
    assert float(figures["pch_margin_ps"]) > 0
    # code 0 fires at 0.5 ns, and the wordline reaches 0.35 V 0.6 ns plus 15 ps after the edge
    assert float(figures["wl_on_minus_sae_ps"]) == pytest.approx(100 + 50 * 0.35 / VDD, abs=2)
    # the pattern's reads at the calibrated code 3 give the access bench's figure
    assert float(figures["access_ns"]) == pytest.approx(1.11, abs=0.003)
    modelled = 0.8 + TAU * math.log(0.6 / (0.12 - offset(7))) + StandIn(tmp_path).parameters().t_out
    assert float(figures["model_access_ns"]) == pytest.approx(modelled, abs=0.005)


def test_a_polarity_that_reads_code_0_right_fails_the_run(tmp_path, capsys):
    # the inverse pattern reads right at every code: the check agrees at f and f + 1, then walks that polarity
    # down on its own to code 0, where daecol_cal would raise error
    bench = StandIn(tmp_path)
    bench.passing_inverse = 0
    bench.split()
    figures = figures_of(capsys.readouterr().out)
    assert figures["model_agrees"] == "1"
    assert figures["transistor_code_fail"] == "1"
    with pytest.raises(SystemExit, match="code 0"):
        bench.finish()


def test_a_polarity_that_fails_lower_down_passes(tmp_path, capsys):
    # the inverse pattern passes down to code 1 and fails at 0, so its own search ends there
    bench = StandIn(tmp_path)
    bench.passing_inverse = 1
    bench.split()
    bench.finish()
    reads = len([line for line in capsys.readouterr().out.split("\n") if line.startswith("note: check fails")])
    assert reads == 0
