"""Model parameters from waveforms with known answers, and the offset bench's netlist edit."""

import math
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro as m  # noqa: E402
import model  # noqa: E402
import search  # noqa: E402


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


def uniform_parameters(r=1.0, t_wl=1.0, t_r=0.0, **terms):
    """One ramp for every column and half-cell, t_dec at t_sae, from 0.6 ns in steps of 0.1 ns."""
    columns = lambda value: [value] * 16
    cells = lambda value: [[[value] * 16 for _ in (0, 1)] for _ in (0, 1)]
    times = [0.6 + 0.1 * c for c in range(16)]
    defaults = dict(vdd=1.2, v_leak=0.002, tau=0.02, t_out=0.5, t_sae=times, t_dec=list(times), r=columns(r),
                    t_wl=columns(t_wl), t_r=columns(t_r), cell_r=cells(r), cell_t_wl=cells(t_wl), cell_t_r=cells(t_r))
    return model.Parameters(**(defaults | terms))


def test_foot_known_values():
    # 0.8 V/ns from 1.0 ns over a 0.2 ns rise: nothing before, 0.8 x 0.1^2 / 0.4 on the parabola, then the line
    assert model.foot(0.9, 0.8, 1.0, 0.2) == 0.0
    assert model.foot(1.1, 0.8, 1.0, 0.2) == pytest.approx(0.02)
    assert model.foot(1.2, 0.8, 1.0, 0.2) == pytest.approx(0.08)
    assert model.foot(1.5, 0.8, 1.0, 0.2) == pytest.approx(0.8 * 0.4)
    # without a rise, the plain ramp
    assert model.foot(1.5, 0.8, 1.0, 0.0) == pytest.approx(0.4)
    assert model.foot(1.0, 0.8, 1.0, 0.0) == 0.0


def foot_samples(r, t_wl, t_r, v_leak=0.0, start=0.5, stop=3.0, step=0.002):
    """A foot sampled every step ns from start to stop, split in V."""
    times = [start + step * i for i in range(int(round((stop - start) / step)) + 1)]
    return [(t, model.foot(t, r, t_wl, t_r) - v_leak) for t in times]


@pytest.mark.parametrize("r, t_wl, t_r, v_leak", [(0.8, 1.2, 0.1, 0.003), (1.6, 1.2, 0.1, 0.003),
                                                  (0.79, 1.69, 0.25, -0.001), (1.45, 0.81, 0.04, 0.0)])
def test_fit_foot_recovers_known_terms(r, t_wl, t_r, v_leak):
    found = model.fit_foot(foot_samples(r, t_wl, t_r, v_leak), v_leak, 0.12)
    assert found == pytest.approx((r, t_wl, t_r), rel=0.01)


def test_fit_foot_without_a_rise_finds_the_plain_ramp():
    r, t_wl, t_r = model.fit_foot(foot_samples(0.8, 1.25, 0.0), 0.0, 0.12)
    assert r == pytest.approx(0.8, rel=0.01)
    assert t_wl + t_r / 2 == pytest.approx(1.25, abs=1e-3)
    assert t_r < 0.004


def test_fit_foot_takes_the_leakage_as_given():
    # the same waveform with 5 mV more leakage assumed starts the foot earlier
    samples = foot_samples(0.8, 1.2, 0.1, 0.0)
    _, t_wl, _ = model.fit_foot(samples, 0.0, 0.12)
    _, leaky_t_wl, _ = model.fit_foot(samples, 0.005, 0.12)
    assert leaky_t_wl < t_wl - 0.002


def test_fit_foot_ignores_samples_past_high_v():
    # past 0.12 V the split drops by 50 mV and climbs on at a quarter of the rate, as a drooping cell would
    samples = foot_samples(0.8, 1.2, 0.1)
    crossing = next(t for t, s in samples if s >= 0.12)
    samples = [(t, s if t <= crossing else 0.07 + 0.2 * (t - crossing)) for t, s in samples]
    assert model.fit_foot(samples, 0.0, 0.12) == pytest.approx((0.8, 1.2, 0.1), rel=0.01)
    # a window that reaches into the droop misses
    assert model.fit_foot(samples, 0.0, 0.15)[0] < 0.6


def test_fit_foot_fails_on_a_short_or_garbled_window():
    with pytest.raises(ValueError, match="never reaches"):
        model.fit_foot(foot_samples(0.8, 1.2, 0.1, stop=1.3), 0.0, 0.12)
    with pytest.raises(ValueError, match="fewer than 5"):
        model.fit_foot(foot_samples(0.8, 1.2, 0.1, start=1.1, step=0.1), 0.0, 0.12)
    swapped = foot_samples(0.8, 1.2, 0.1)
    swapped[10], swapped[11] = swapped[11], swapped[10]
    with pytest.raises(ValueError, match="rise in time"):
        model.fit_foot(swapped, 0.0, 0.12)
    # a leakage that puts the split at 0.5 V before the wordline, above every sample, leaves no rising foot
    with pytest.raises(ValueError, match="does not rise"):
        model.fit_foot(foot_samples(0.8, 1.2, 0.1), -0.5, 0.12)


def test_fit_foot_is_quick():
    # 64 fits a calibration, on 1 ps samples; the best of three runs, to keep a busy machine out of it
    samples = foot_samples(0.79, 1.69, 0.2, step=0.001)
    spent = []
    for _ in range(3):
        start = time.perf_counter()
        model.fit_foot(samples, 0.0, 0.12)
        spent.append(time.perf_counter() - start)
    assert min(spent) < 0.05


def test_fit_foot_takes_the_shortest_rise_when_the_window_ends_on_the_parabola():
    # 1.45 V/ns over a 0.3 ns rise reaches 0.12 V at 0.223 ns, still on the parabola, so only r / t_r shows
    r, t_wl, t_r = model.fit_foot(foot_samples(1.45, 1.2, 0.3), 0.0, 0.12)
    assert t_wl == pytest.approx(1.2, abs=1e-3)
    assert r / t_r == pytest.approx(1.45 / 0.3, rel=0.01)
    assert t_r == pytest.approx(math.sqrt(2 * 0.12 * 0.3 / 1.45), abs=0.003)


def test_parameters_split_by_word_and_half_cell():
    params = uniform_parameters(r=0.5, t_wl=0.4)
    # code 5 decides at 1.0 ns, 0.1 ns ahead of SAE
    params.t_dec = [t - 0.1 for t in params.t_sae]
    params.cell_r[0][1][3], params.cell_t_wl[0][1][3], params.cell_t_r[0][1][3] = 0.8, 0.8, 0.3
    params.cell_r[1][0][3] = 1.5
    params.r[3], params.t_wl[3], params.t_r[3] = 2.0, 0.9, 0.0
    # word 0 stored 1 on the parabola: 0.8 x 0.2^2 / 0.6 less 2 mV
    assert params.split(3, 5, 0, 1) == pytest.approx(0.8 * 0.04 / 0.6 - 0.002)
    # word 0 stored 0 keeps the common ramp, 0.5 x 0.6
    assert params.split(3, 5, 0, 0) == pytest.approx(0.3 - 0.002)
    assert params.split(3, 5, 1, 0) == pytest.approx(1.5 * 0.6 - 0.002)
    # words 2 to 15 take the column's ramp
    for word in (2, 5, 15):
        assert params.split(3, 5, word, 1) == pytest.approx(2.0 * 0.1 - 0.002)
    assert params.split(4, 5, 5, 0) == pytest.approx(0.3 - 0.002)


def test_parameters_text_holds_every_term_once():
    params = uniform_parameters()
    params.cell_t_r[1][0][15] = 0.125
    text = params.text("test")
    assert text.startswith("# test\n")
    lines = [line.split() for line in text.split("\n") if line and not line.startswith("#")]
    names = ["v_leak", "tau", "t_out", "v_half", "t_sae", "t_dec", "o", "r", "t_wl", "t_r"]
    names += [f"{name}_w{word}_s{stored}" for name in ("r", "t_wl", "t_r") for word in (0, 1) for stored in (0, 1)]
    assert sorted(fields[0] for fields in lines) == sorted(names)
    for fields in lines:
        assert len(fields) == (2 if fields[0] in names[:4] else 17)
    assert dict((fields[0], fields[1:]) for fields in lines)["t_r_w1_s0"][15] == "0.125"


def test_parameters_checks():
    uniform_parameters().check()
    bad = [dict(t_sae=[0.6 + 0.1 * c for c in range(15)]),
           dict(t_dec=[0.6 + 0.1 * c for c in range(7)] + [1.2] + [0.6 + 0.1 * c for c in range(8, 16)]),
           dict(t_dec=[-0.1 + 0.1 * c for c in range(16)]),
           dict(r=[1.0] * 15 + [0.0]),
           dict(t_r=[0.0] * 15 + [-0.01]),
           dict(t_wl=[1.0] * 15),
           dict(cell_r=[[[1.0] * 16, [1.0] * 15 + [-0.5]], [[1.0] * 16, [1.0] * 16]]),
           dict(cell_t_r=[[[0.0] * 16, [0.0] * 16], [[-0.01] + [0.0] * 15, [0.0] * 16]]),
           dict(cell_t_wl=[[[1.0] * 16, [1.0] * 16]]),
           dict(tau=0.0)]
    for terms in bad:
        params = uniform_parameters()
        for name, value in terms.items():
            setattr(params, name, value)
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


def test_read_margin_takes_the_offset_against_the_stored_bit():
    # split at code c: 0.1 V/ns for 0.1 c ns, so 10 mV a code; word 1's stored-1 cell of column 3 the weakest at
    # 0.05 V/ns, and word 5 weaker still, which the calibration's reads never see
    params = uniform_parameters(r=0.1, t_wl=0.6, v_leak=0.0)
    params.cell_r[1][1][3] = 0.05
    params.r = [0.01] * 16
    assert params.read_margin(4) == pytest.approx(0.02, abs=1e-9)
    # an offset against a stored 1 lowers it, one against a stored 0 lowers the stronger cells instead
    params.o[3] = 0.025
    assert params.read_margin(4) == pytest.approx(-0.005, abs=1e-9)
    assert params.read_margin(6) == pytest.approx(0.005, abs=1e-9)
    params.o[3] = -0.025
    assert params.read_margin(4) == pytest.approx(0.04 - 0.025, abs=1e-9)
    # a larger offset on a stronger column decides instead, whichever half-cell is the weak one
    params.o = [0.0] * 16
    params.o[7] = 0.065
    assert params.read_margin(6) == pytest.approx(0.06 - 0.065, abs=1e-9)
    params.cell_r[1][1][3], params.cell_r[0][0][3] = 0.1, 0.05
    params.o[7] = -0.065
    assert params.read_margin(6) == pytest.approx(0.06 - 0.065, abs=1e-9)
    params.o[7] = 0.0
    assert params.read_margin(4) == pytest.approx(0.02, abs=1e-9)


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


def test_anchored_table_follows_the_macro_between_its_codes():
    # a line with even 0.1 ns steps, and a macro that is 20 ps early at code 4 and on time at 0, 8 and 15
    line = [0.3 + 0.1 * c for c in range(16)]
    macro = {0: 0.5, 4: 0.88, 8: 1.3, 15: 2.0}
    table = search.anchored_table(macro, line)
    assert table[4] == pytest.approx(0.88)
    assert table[2] == pytest.approx(0.69)
    assert table[6] == pytest.approx(1.09)
    assert table[12] == pytest.approx(1.7)
    assert table[0] == pytest.approx(0.5) and table[15] == pytest.approx(2.0)
    with pytest.raises(ValueError, match="codes 0 and 15"):
        search.anchored_table({0: 0.5, 8: 1.3}, line)
    with pytest.raises(ValueError):
        search.anchored_table({0: 0.5, 4: 0.4, 15: 2.0}, line)
