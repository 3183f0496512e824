"""Model parameters from waveforms with known answers, and the offset bench's netlist edit."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro as m  # noqa: E402
import model  # noqa: E402
import search  # noqa: E402


def ramp_samples(start_ns, rate, v_leak=0.0, stop_ns=3.0, step_ns=0.002):
    """A split that sits at -v_leak until start_ns, then rises at rate V/ns (times in seconds)."""
    times = [i * step_ns for i in range(int(stop_ns / step_ns) + 1)]
    return [t * 1e-9 for t in times], [rate * max(t - start_ns, 0.0) - v_leak for t in times]


def test_ramp_start_and_rate():
    times, splits = ramp_samples(1.2, 0.8, v_leak=0.004)
    points = model.ramp_window(times, splits, 0.0, 3e-9)
    assert min(s for _, s in points) >= model.RAMP_LOW_V
    assert max(s for _, s in points) <= model.RAMP_HIGH_V
    # the line's zero lies v_leak / rate after the ramp's start
    assert model.ramp_start(points) == pytest.approx(1.2 + 0.004 / 0.8, abs=1e-4)
    assert model.ramp_rate(points, 1.2, 0.004) == pytest.approx(0.8, rel=1e-3)
    # a rate twice as high, or a start 50 ps later, shows
    fast = model.ramp_window(*ramp_samples(1.25, 1.6), 0.0, 3e-9)
    assert model.ramp_rate(fast, 1.25, 0.0) == pytest.approx(1.6, rel=1e-3)
    assert model.ramp_start(fast) == pytest.approx(1.25, abs=1e-4)


def test_ramp_window_takes_the_first_rise_only():
    times, splits = ramp_samples(1.0, 1.0)
    # the split falls back and rises again later: only the first pass counts
    splits = [s if t < 1.5e-9 else 0.03 for t, s in zip(times, splits)]
    points = model.ramp_window(times, splits, 0.0, 3e-9)
    assert max(t for t, _ in points) < 1.2e-9


def test_ramp_without_enough_points_fails():
    times, splits = ramp_samples(1.0, 1.0)
    with pytest.raises(ValueError):
        model.ramp_window(times, splits, 0.0, 1.02e-9)
    with pytest.raises(ValueError):
        model.ramp_window(times, [0.0] * len(times), 0.0, 3e-9)
    with pytest.raises(ValueError):
        model.ramp_rate([(1e-9, -0.05), (1.1e-9, -0.06), (1.2e-9, -0.07)], 0.5, 0.0)


def test_resolve_fit_known_answer():
    tau, fixed, v_half = 0.020, 0.080, 0.6
    splits = [0.025, 0.05, 0.1, 0.2]
    delays = [tau * math.log(v_half / s) + fixed for s in splits]
    assert model.resolve_fit(splits, delays, v_half) == pytest.approx((tau, fixed), abs=1e-9)
    # the same points in the other order
    assert model.resolve_fit(splits[::-1], delays[::-1], v_half) == pytest.approx((tau, fixed), abs=1e-9)
    with pytest.raises(ValueError):
        model.resolve_fit(splits, delays[::-1], v_half)  # slower from a larger split
    with pytest.raises(ValueError):
        model.resolve_fit([0.0, 0.1], [0.1, 0.09], v_half)
    with pytest.raises(ValueError):
        model.resolve_fit([0.1], [0.1], v_half)


def test_parameters_text_and_checks():
    params = model.Parameters(vdd=1.2, t_wl=1.0, v_leak=0.002, tau=0.02, t_out=0.5,
                              t_sae=[0.6 + 0.1 * c for c in range(16)], r=[1.0] * 15 + [0.5])
    params.check()
    assert params.v_half == pytest.approx(0.6)
    # code 5 fires 0.1 ns after the wordline: column 15 slews half as fast
    assert params.split(0, 5) == pytest.approx(0.1 - 0.002)
    assert params.split(15, 5) == pytest.approx(0.05 - 0.002)
    text = params.text("test")
    assert text.startswith("# test\n")
    for name in ("t_wl", "v_leak", "tau", "t_out", "v_half", "t_sae", "r", "o"):
        assert sum(line.split()[0] == name for line in text.split("\n") if line and not line.startswith("#")) == 1
    params.t_sae[7] = params.t_sae[6]
    with pytest.raises(ValueError):
        params.check()
    params.t_sae = [-0.1 + 0.1 * c for c in range(16)]
    with pytest.raises(ValueError):
        params.check()


def test_parse_figures():
    figures = model.parse_figures("note: x\ncode_fail = 4\ntrim = 6\ncal_error = 0\nmodel_access_ns = 2.3961\n")
    assert figures == {"code_fail": 4, "trim": 6, "cal_error": 0, "model_access_ns": pytest.approx(2.3961)}


def test_read_results_per_read():
    timing = m.Timing()
    memory = {0: 0x5555, 1: 0xAAAA}
    cycles = [m.Cycle("read", 0), m.Cycle("read", 1), m.Cycle("read", 0)]
    # Q shows 5555, then AAAA with bit 3 wrong, then 5555
    words = [0x5555, 0xAAAA ^ 0x8, 0x5555]
    waves = {}
    for j in range(m.BITS):
        times, values = [0.0], [1.2 * m.bit(0xAAAA, j)]
        for k, word in enumerate(words):
            t = (timing.rise(k) + 2.0) * 1e-9
            times += [t, t + 20e-12]
            values += [values[-1], 1.2 * m.bit(word, j)]
        times.append(timing.rise(4) * 1e-9)
        values.append(values[-1])
        waves[f"q{j}"] = (times, values)
    assert search.read_results(cycles, timing, waves, 1.2, memory, 0xAAAA) == [True, False, True]


def test_forced_bitlines_keep_the_devices_and_their_order():
    netlist = (ROOT / "tests" / "cases" / "column_flat.spice").read_text()
    m.use_column_netlist(netlist)
    splits = [0.001 * j for j in range(m.BITS)]
    cells, top = search.forced_bitlines(netlist, splits)
    devices = lambda text: [line.split()[0] for line in text.split("\n") if line[:1].lower() in ("x", "m", "r", "c")]
    assert devices(cells) == devices(netlist)
    assert "vforce_bl bl 0 {vdd-0.02+split/2}" in cells
    assert "vforce_blb blb 0 {vdd-0.02-split/2}" in cells
    assert " split=0.015000" in [line for line in top.split("\n") if line.startswith("xcol15 ")][0]
    with pytest.raises(RuntimeError):
        search.forced_bitlines(netlist.replace(".ends", "* no end"), splits)


def test_read_margin_takes_the_offset_against_the_stored_bit():
    # split at code c: 0.1 V/ns for (0.5 + 0.1 c - 0.5) ns, so 10 mV a code; column 3 the weakest at 0.05 V/ns
    rates = [0.1] * 16
    rates[3] = 0.05
    params = model.Parameters(vdd=1.2, t_wl=0.5, v_leak=0.0, tau=0.02, t_out=0.3,
                              t_sae=[0.5 + 0.1 * c for c in range(16)], r=rates, o=[0.0] * 16)
    assert params.read_margin(4) == pytest.approx(0.02, abs=1e-9)
    # an offset either way counts against one of the two stored values
    for sign in (1, -1):
        params.o = [0.0] * 16
        params.o[3] = sign * 0.025
        assert params.read_margin(4) == pytest.approx(-0.005, abs=1e-9)
        assert params.read_margin(6) == pytest.approx(0.005, abs=1e-9)
    # a larger offset on a stronger column decides instead
    params.o[7] = 0.065
    assert params.read_margin(6) == pytest.approx(0.005 - 0.01, abs=1e-9)


def test_sense_table_scales_the_line_between_the_macro_codes():
    # line steps of 0.1 ns from 0.3 ns, macro SAE at 0.5 ns (code 0) and 2.3 ns (code 15): 0.12 ns a code
    line = [0.3 + 0.1 * c for c in range(16)]
    table = search.sense_table(0.5, 2.3, line)
    assert table[0] == pytest.approx(0.5)
    assert table[15] == pytest.approx(2.3)
    assert table[5] == pytest.approx(0.5 + 5 * 0.12)
    # a line that bends keeps its shape
    bent = line[:8] + [x + 0.05 for x in line[8:]]
    assert search.sense_table(0.5, 2.3, bent)[8] - search.sense_table(0.5, 2.3, bent)[7] == pytest.approx(0.15 * 1.8 / 1.55)
    with pytest.raises(ValueError):
        search.sense_table(2.3, 0.5, line)
    with pytest.raises(ValueError):
        search.sense_table(0.5, 2.3, list(reversed(line)))
