import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import decision  # noqa: E402
import macro as m  # noqa: E402
import search  # noqa: E402

VDD = 1.2


def ramp(t0, t1, v0, v1, start=0.0, stop=10e-9):
    return ([start, t0, t1, stop], [v0, v0, v1, v1])


# bisection and levels

def test_bisect_moves_each_column_toward_its_outcome():
    low, high = decision.bisect([-4, -4], [4, 4], [1, 0], [0, 0])
    assert (low, high) == ([-4, 0], [0, 4])
    # the other order of outcomes moves the other ends
    low, high = decision.bisect([-4, -4], [4, 4], [0, 1], [0, 0])
    assert (low, high) == ([0, -4], [4, 0])
    with pytest.raises(ValueError):
        decision.bisect([0], [1, 2], [1], [0])


def test_bisection_converges_on_known_flip_points():
    flips = [-0.0113, 0.0071]
    low, high = [-0.04] * 2, [0.04] * 2
    for _ in range(decision.STEPS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        low, high = decision.bisect(low, high, [int(s > f) for s, f in zip(middle, flips)], middle)
    for a, b, f in zip(low, high, flips):
        assert a <= f <= b
        assert b - a == pytest.approx(0.08 / 2 ** decision.STEPS)


def test_sae_time_and_level_on_a_known_edge():
    # SAE rises from 0 to 1.2 V between 2 and 2.1 ns
    sae = ramp(2e-9, 2.1e-9, 0.0, VDD)
    assert decision.sae_time(sae, VDD, 0.25, 0, 5e-9) == pytest.approx(2.025e-9)
    assert decision.sae_time(sae, VDD, 0.9, 0, 5e-9) == pytest.approx(2.09e-9)
    assert decision.level_at(sae, 2.02e-9, VDD) == pytest.approx(0.2)
    with pytest.raises(RuntimeError):
        decision.sae_time(ramp(2e-9, 2.1e-9, 0.0, 0.5), VDD, 0.5, 0, 5e-9)


def test_outcomes_follow_the_latch_sides():
    high, low = ramp(1e-9, 1.1e-9, 1.2, 1.2), ramp(1e-9, 1.1e-9, 1.2, 0.0)
    waves = {}
    for j in range(m.BITS):
        waves[f"xdut.sa_q{j}"], waves[f"xdut.sa_qb{j}"] = (high, low) if j % 3 == 0 else (low, high)
    assert decision.outcomes(waves, 2e-9) == [int(j % 3 == 0) for j in range(m.BITS)]
    with pytest.raises(KeyError):
        decision.outcomes({}, 2e-9)


def test_step_sizes_measure_a_known_settled_jump_with_its_sign():
    at, settle = 1e-9, decision.STEP_SETTLE_S
    waves = {}
    for j in range(m.BITS):
        # the bitline shows twice the step at first, then shares it with the latch node
        rise = 0.001 * (j + 1)
        waves[m.bitline(j)] = ([0, at, at + 10e-12, at + settle - 5e-12, 5e-9], [1.2, 1.2, 1.2 + 2 * rise, 1.2 + rise, 1.2 + rise])
        waves[m.bitline(j, "blb")] = ([0, 5e-9], [1.2, 1.2])
    sizes = decision.step_sizes(waves, at)
    assert sizes == [pytest.approx(0.001 * (j + 1)) for j in range(m.BITS)]
    for j in range(m.BITS):
        waves[m.bitline(j)], waves[m.bitline(j, "blb")] = waves[m.bitline(j, "blb")], waves[m.bitline(j)]
    assert decision.step_sizes(waves, at) == [pytest.approx(-0.001 * (j + 1)) for j in range(m.BITS)]


# netlists

def test_floating_column_keeps_the_devices_and_their_order():
    netlist = (ROOT / "tests" / "cases" / "column_flat.spice").read_text()
    m.use_column_netlist(netlist)
    cells = search.floating_column(netlist)
    devices = lambda text: [line.split()[0] for line in text.split("\n") if line[:1].lower() in ("x", "m", "r", "c")]
    assert devices(cells) == devices(netlist)
    assert "sfloat_bl float_bl bl let_go 0 bitline_switch" in cells
    assert "vfloat_blb float_blb 0 {common-split/2}" in cells
    assert "istep_blb blb 0 pwl(0 0 {step_at} 0 {step_at+5e-12} {step_charge*2e+11} {step_at+1e-11} 0)" in cells
    with pytest.raises(RuntimeError):
        search.floating_column(netlist.replace(".ends", "* no end"))


def test_held_top_holds_the_wordline_and_sets_each_column():
    top = search.held_top({"split": [0.001 * j for j in range(m.BITS)], "release": [2e-9] * m.BITS})
    lines = top.split("\n")
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends daecol"))
    assert lines[end - 1] == f"vhold_wl wl{decision.WORD} VSS 0"
    assert [line for line in lines if line.startswith("xcol15 ")][0].endswith(" split=0.015 release=2e-09")
    assert ".model bitline_switch sw" in top
    assert "split=" not in search.held_top()


# the split read at the decision level

def split_waves(share_time, half_time):
    """Two reads of word 0 holding 5555: BL of even columns stays high and BLB falls 1 mV/ps from 2.0 ns after
    each edge; SAE passes 20% at share_time and 50% at half_time after each edge."""
    timing = m.Timing()
    waves, times = {}, [0.0]
    for k in range(2):
        times += [timing.rise(k) * 1e-9 + t for t in (1.9e-9, 2.0e-9, 2.3e-9, 2.5e-9)]
    times.append(timing.rise(2) * 1e-9)
    sae_t, sae_v, wl_t, wl_v = [0.0], [0.0], [0.0], [0.0]
    for k in range(2):
        edge = timing.rise(k) * 1e-9
        rise = (half_time - share_time) / 0.3
        start = share_time - 0.2 * rise
        sae_t += [edge + start, edge + start + rise, edge + 2.8e-9, edge + 2.9e-9]
        sae_v += [0.0, VDD, VDD, 0.0]
        wl_t += [edge + 1.8e-9, edge + 1.9e-9, edge + 2.8e-9, edge + 2.9e-9]
        wl_v += [0.0, VDD, VDD, 0.0]
    sae_t.append(timing.rise(2) * 1e-9)
    sae_v.append(0.0)
    wl_t.append(timing.rise(2) * 1e-9)
    wl_v.append(0.0)
    waves["xdut.sae"], waves["xdut.wl0"] = (sae_t, sae_v), (wl_t, wl_v)
    for j in range(m.BITS):
        fall_t, fall_v = [0.0], [1.2]
        for k in range(2):
            edge = timing.rise(k) * 1e-9
            # the read below the trim (k = 1) falls half as fast
            slope = 1e9 if k == 0 else 0.5e9
            fall_t += [edge + 2.0e-9, edge + 2.5e-9, edge + 2.6e-9]
            fall_v += [1.2, 1.2 - slope * 0.5e-9, 1.2]
        fall_t.append(timing.rise(2) * 1e-9)
        fall_v.append(1.2)
        flat = ([0.0, timing.rise(2) * 1e-9], [1.2, 1.2])
        low = (fall_t, fall_v)
        waves[m.bitline(j)], waves[m.bitline(j, "blb")] = (flat, low) if m.bit(0x5555, j) else (low, flat)
    return waves, timing


def test_split_rows_read_at_the_decision_level():
    waves, timing = split_waves(2.1e-9, 2.2e-9)
    at_trim, below, slew = search.split_rows(waves, timing, VDD, 0, 0x5555, (0, 1), 0.2)
    # 100 ps of fall at 1 mV/ps, and 50 mV in the slower read below
    assert at_trim[0] == pytest.approx(0.1, abs=1e-6)
    assert below[0] == pytest.approx(0.05, abs=1e-6)
    half = search.split_rows(waves, timing, VDD, 0, 0x5555, (0, 1))
    assert half[0][0] == pytest.approx(0.2, abs=1e-6)
    assert slew == pytest.approx(0.1e3 / 250, rel=1e-6)


def test_weakest_takes_the_smallest_split_and_its_own_step():
    rows = [([0.12, 0.09], [0.05, 0.01], 0.7), ([0.08, 0.15], [0.02, 0.07], 0.6)]
    split, step = search.weakest(rows)
    assert (split, step) == (pytest.approx(0.08), pytest.approx(0.06))
    split, step = search.weakest(list(reversed(rows)))
    assert (split, step) == (pytest.approx(0.08), pytest.approx(0.06))


def test_decision_level_by_corner_and_temperature(monkeypatch):
    monkeypatch.setattr(search, "DECISION_LEVEL", {("ss", -20): 0.22, ("ss", 85): 0.18, ("ff", 85): 0.3})
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert search.decision_level({"corner": "ss", "temp": "-20"}) == 0.22
    assert search.decision_level({"corner": "ss", "temp": "85.0"}) == 0.18
    # a temperature not in the table takes the earliest level of the process
    assert search.decision_level({"corner": "ss", "temp": "27"}) == 0.18
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert search.decision_level({"corner": "ff_low_hot", "temp": "85"}) == 0.3
    monkeypatch.setenv("SIGNOFF_PROCESS", "zz")
    with pytest.raises(SystemExit):
        search.decision_level({"corner": "zz", "temp": "27"})


def test_biased_splits_stand_half_a_step_beyond_the_flip_point():
    low, high, sizes = [-0.010, 0.004], [-0.009, 0.005], [0.005, 0.006]
    up, down = decision.biased(low, high, sizes, +1), decision.biased(low, high, sizes, -1)
    assert up == [pytest.approx(-0.012), pytest.approx(0.0015)]
    assert down == [pytest.approx(-0.007), pytest.approx(0.0075)]


def test_sense_after_wordline_from_the_wordline_half_to_the_decision_instant():
    waves, timing = split_waves(2.1e-9, 2.2e-9)
    # the wordline passes half the supply 1.85 ns after each edge, SAE its 20% at 2.1 ns
    assert search.sense_after_wordline(waves, timing, VDD, 0, 0, 0.2) == pytest.approx(0.25e-9, abs=1e-15)
    assert search.sense_after_wordline(waves, timing, VDD, 0, 1, 0.5) == pytest.approx(0.35e-9, abs=1e-15)


def test_sense_after_wordline_without_a_wordline_fails():
    waves, timing = split_waves(2.1e-9, 2.2e-9)
    waves["xdut.wl0"] = ([0.0, timing.rise(2) * 1e-9], [0.0, 0.0])
    with pytest.raises(RuntimeError):
        search.sense_after_wordline(waves, timing, VDD, 0, 0, 0.2)
