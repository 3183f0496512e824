import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro as m  # noqa: E402
import setup_hold as sh  # noqa: E402

VDD = 1.2


def last_move(points, before):
    """Time in ns of the last 50% crossing of a pwl pin before a time."""
    level = lambda v: VDD if v == "{vdd}" else 0.0
    times = [t for t, _ in points]
    values = [level(v) for _, v in points]
    crossings = [(t0 + t1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]) if v0 != v1 and t1 <= before]
    return crossings[-1]


# input windows

def test_setup_moves_every_bit_its_setup_before_the_edge():
    cycles = sh.trial_cycles()
    timing = m.Timing(setup={"a": 0.3, "d": 0.5})
    waves = m.input_waves(cycles, timing, trim=15)
    for pin in ("A0", "A3"):
        assert last_move(waves[pin], timing.rise(1)) == pytest.approx(timing.rise(1) - 0.3)
        assert last_move(waves[pin], timing.rise(2)) == pytest.approx(timing.rise(2) - 0.3)
    # D0 is written as 0 and D2 as 1: both directions move at the setup
    assert last_move(waves["D0"], timing.rise(1)) == pytest.approx(timing.rise(1) - 0.5)
    assert last_move(waves["D2"], timing.rise(1)) == pytest.approx(timing.rise(1) - 0.5)
    # CEN stays enabled in every cycle, so it is disabled between the windows
    values, times = m.input_moves([0, 0, 0], m.Timing(setup={"cen": 0.2}), "cen")
    assert values == [0, 1, 1, 0, 1, 1, 0]
    assert times[1] == pytest.approx(timing.rise(0) + m.HOLD_NS)
    assert times[3] == pytest.approx(timing.rise(1) - 0.2)
    # groups without a setup keep the hold-time start
    assert last_move(waves["WE"], timing.rise(1)) == pytest.approx(timing.rise(0) + m.HOLD_NS)


def test_hold_releases_the_value_at_its_hold_after_the_edge():
    timing = m.Timing(hold={"we": -0.1}, setup={"we": 1.5})
    values, times = m.input_moves([0, 1, 0], timing, "we")
    assert values[:3] == [0, 1, 0]
    assert times[1] == pytest.approx(timing.rise(0) - 0.1)
    assert times[3] == pytest.approx(timing.rise(1) - 1.5)
    assert values[3] == 1


def test_input_windows_refuse_unknown_group_and_no_room():
    cycles = sh.trial_cycles()
    with pytest.raises(ValueError):
        m.input_waves(cycles, m.Timing(setup={"clk": 0.3}), trim=15)
    with pytest.raises(ValueError):
        m.input_waves(cycles, m.Timing(setup={"a": 4.95}), trim=15)


# trial verdicts

def pulse(t0, t1, level=VDD, end=20e-9):
    return ([0.0, t0, t0 + 20e-12, t1, t1 + 20e-12, end], [0.0, 0.0, level, level, 0.0, 0.0])


def merge(*waves, end=20e-9):
    times = sorted({t for wave in waves for t in wave[0]})
    return (times, [max(m.value_at(w, t) for w in waves) for t in times])


def step(t, before, after, end=20e-9):
    return ([0.0, t, t + 20e-12, end], [before, before, after, after])


def trial_waves(timing, wrong_wordline=None, cell_bit_wrong=None, write_as_read=False, no_go_in_write=False,
                q_wrong=False, go_late=0.0, no_first_read=False):
    """A right trial, with the fault named by the argument."""
    cycles, memory = sh.trial_cycles(), sh.trial_memory()
    ns = lambda k, after: (timing.rise(k) + after) * 1e-9
    zero = ([0.0, 20e-9], [0.0, 0.0])
    waves = {name: zero for name in sh.WORDLINES}
    skipped = [1] if no_go_in_write else [0] if no_first_read else []
    goes = [pulse(ns(k, 0.1 + (go_late if k == 1 else 0)), ns(k, 2.5)) for k in range(3) if k not in skipped]
    # latched enables: WE high for the write, CEN low throughout unless the write's CEN came late
    waves[sh.LATCHED["we"]] = pulse(ns(1, 0.2) if write_as_read else ns(0, 3.0), ns(1, 3.0))
    waves[sh.LATCHED["cen"]] = pulse(ns(0, 3.0), ns(1, 0.3)) if no_go_in_write else zero
    waves[sh.GO] = merge(*goes)
    reads = ([] if no_first_read else [0]) + [2] + ([1] if write_as_read else [])
    waves[sh.RBUSY] = merge(*(pulse(ns(k, 0.1), ns(k, 3.8)) for k in reads))
    waves[sh.WR] = zero if write_as_read or no_go_in_write else pulse(ns(1, 0.3), ns(1, 2.5))
    for k, cycle in enumerate(cycles):
        if k in skipped:
            continue
        waves[f"xdut.wl{cycle.address}"] = merge(waves[f"xdut.wl{cycle.address}"], pulse(ns(k, 0.4), ns(k, 3.0)))
    if wrong_wordline is not None:
        waves[f"xdut.wl{wrong_wordline}"] = merge(waves[f"xdut.wl{wrong_wordline}"], pulse(ns(1, 0.4), ns(1, 0.6), 0.5))
    written = memory[sh.WRITE_WORD] if write_as_read or no_go_in_write else sh.WRITE_DATA
    if cell_bit_wrong is not None:
        written ^= 1 << cell_bit_wrong
    for j in range(m.BITS):
        old, new = m.bit(memory[sh.WRITE_WORD], j) * VDD, m.bit(written, j) * VDD
        waves[m.cell_node(j, sh.WRITE_WORD)] = step(ns(1, 0.6), old, new)
    q_start = m.inverse(sh.READ_DATA)
    last = memory[sh.READ_WORD] ^ (1 if q_wrong else 0)
    firsts = memory[sh.FIRST_WORD]
    firsts = q_start if no_first_read else firsts
    middle = memory[sh.WRITE_WORD] if write_as_read else firsts
    for j in range(m.BITS):
        times, values = [0.0], [m.bit(q_start, j) * VDD]
        for k, word in ((0, firsts), (1, middle), (2, last)):
            t = ns(k, 3.5)
            times += [t, t + 20e-12]
            values += [values[-1], m.bit(word, j) * VDD]
        waves[f"q{j}"] = (times + [20e-9], values + [values[-1]])
    return waves, cycles, memory, q_start


def verdict(timing, **fault):
    waves, cycles, memory, q_start = trial_waves(timing, **fault)
    return sh.judge(waves, VDD, timing, cycles, memory, q_start)


def test_right_trial_passes_every_group():
    assert verdict(m.Timing()) == (True, dict.fromkeys(sh.GROUPS, True))


def test_each_fault_fails_its_own_group():
    timing = m.Timing()
    assert verdict(timing, wrong_wordline=3) == (False, {"cen": True, "we": True, "a": False, "d": True})
    assert verdict(timing, cell_bit_wrong=4) == (False, {"cen": True, "we": True, "a": True, "d": False})
    # the write became a read: WE settled last, and the written word could not be judged
    assert verdict(timing, write_as_read=True) == (False, {"cen": True, "we": False, "a": True, "d": None})
    assert verdict(timing, no_go_in_write=True) == (False, {"cen": False, "we": None, "a": None, "d": None})


def test_late_clock_gate_fails_cen_only_in_a_wrong_trial():
    timing = m.Timing()
    assert verdict(timing, go_late=0.2) == (True, dict.fromkeys(sh.GROUPS, True))
    assert verdict(timing, go_late=0.04) == (True, dict.fromkeys(sh.GROUPS, True))
    assert verdict(timing, go_late=0.2, cell_bit_wrong=1) == (False, {"cen": False, "we": True, "a": True, "d": None})
    assert verdict(timing, go_late=0.04, cell_bit_wrong=1) == (False, {"cen": True, "we": True, "a": True, "d": False})


def test_hold_trial_whose_first_read_never_started_fails_cen():
    # a hold trial moves the first cycle's inputs too; with no cycle before it, both enables take the blame
    whole, groups = verdict(m.Timing(), no_first_read=True)
    assert not whole and groups["cen"] is False and groups["we"] is False


def test_wrong_read_without_a_cause_fails_every_group():
    assert verdict(m.Timing(), q_wrong=True) == (False, dict.fromkeys(sh.GROUPS, False))


def test_missing_probe_fails():
    waves, cycles, memory, q_start = trial_waves(m.Timing())
    del waves[sh.WR]
    with pytest.raises(KeyError):
        sh.judge(waves, VDD, m.Timing(), cycles, memory, q_start)


# bisection

def thresholds_trial(thresholds, calls):
    def trial(points):
        calls.append(dict(points))
        return {group: points[group] >= thresholds[group] for group in sh.GROUPS}
    return trial


def test_bisection_finds_each_group_and_the_worst_in_both_orders():
    calls = []
    thresholds = {"cen": 0.10, "we": 0.25, "a": 0.05, "d": 0.2}
    figures, always = sh.bisect(thresholds_trial(thresholds, calls), 0.0, 0.32, 3)
    assert figures == pytest.approx({"cen": 0.12, "we": 0.28, "a": 0.08, "d": 0.20})
    assert always == []
    assert len(calls) == 3
    assert sh.worst(figures) == ("we", pytest.approx(0.28))
    swapped = {"cen": 0.28, "we": 0.12, "a": 0.08, "d": 0.20}
    assert sh.worst(swapped) == ("cen", pytest.approx(0.28))


def test_bisection_tries_a_point_again_where_the_group_was_not_seen():
    calls = []

    def trial(points):
        calls.append(dict(points))
        if len(calls) == 1:
            return {"cen": True, "we": None, "a": None, "d": None}
        return {group: points[group] >= 0.1 for group in sh.GROUPS}
    figures, _ = sh.bisect(trial, 0.0, 0.32, 3)
    assert calls[1]["we"] == pytest.approx(0.16) and calls[1]["cen"] == pytest.approx(0.08)
    assert figures == pytest.approx({"cen": 0.12, "we": 0.16, "a": 0.16, "d": 0.16})


def test_bisection_of_hold_goes_below_zero():
    figures, always = sh.bisect(thresholds_trial(dict.fromkeys(sh.GROUPS, -0.2), []), -0.32, 0.0, 3)
    assert figures == pytest.approx(dict.fromkeys(sh.GROUPS, -0.2))
    figures, always = sh.bisect(thresholds_trial(dict.fromkeys(sh.GROUPS, -1.0), []), -0.32, 0.0, 3)
    assert sorted(always) == sorted(sh.GROUPS)
    assert figures["a"] == pytest.approx(-0.28)


def test_bisection_that_never_passes_fails_the_run():
    thresholds = {"cen": 0.10, "we": 0.5, "a": 0.05, "d": 0.2}
    with pytest.raises(SystemExit, match="we"):
        sh.bisect(thresholds_trial(thresholds, []), 0.0, 0.32, 3)
    with pytest.raises(ValueError):
        sh.bisect(thresholds_trial(thresholds, []), 0.32, 0.0, 3)


def test_default_setup_bracket_decides_a_slow_input_and_lands_on_the_limit():
    low, high = sh.SETUP_BRACKET
    assert (high - low) / 2 ** sh.SETUP_STEPS <= 0.08
    calls = []
    thresholds = {"cen": 0.8, "we": 0.77, "a": 0.3, "d": 0.31}
    figures, always = sh.bisect(thresholds_trial(thresholds, calls), low, high, sh.SETUP_STEPS)
    assert len(calls) == sh.SETUP_STEPS
    assert figures == pytest.approx({"cen": 0.825, "we": 0.825, "a": 0.3, "d": 0.375})
    assert always == []


def test_default_hold_bracket_reaches_the_limit():
    low, high = sh.HOLD_BRACKET
    thresholds = {"cen": 0.06, "we": -0.26, "a": 0.0, "d": 0.16}
    with pytest.raises(SystemExit, match="d passed at no point"):
        sh.bisect(thresholds_trial(thresholds, []), low, high, sh.HOLD_STEPS)
    thresholds["d"] = 0.11
    figures, always = sh.bisect(thresholds_trial(thresholds, []), low, high, sh.HOLD_STEPS)
    assert figures == pytest.approx({"cen": 0.1, "we": -0.15, "a": 0.0, "d": 0.15})
    assert always == ["we"]
