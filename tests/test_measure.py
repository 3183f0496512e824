import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro as m  # noqa: E402
import post  # noqa: E402
import search  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def ramp(t0, t1, v0, v1, start=0.0, stop=10e-9):
    return ([start, t0, t1, stop], [v0, v0, v1, v1])


# waveform helpers

def test_crossing_finds_known_edge_and_direction():
    wave = ramp(1e-9, 2e-9, 0.0, 1.2)
    assert m.crossing(wave, 0.6, 0, 5e-9) == pytest.approx(1.5e-9)
    assert m.crossing(wave, 0.3, 0, 5e-9) == pytest.approx(1.25e-9)
    assert m.crossing(wave, 0.6, 0, 5e-9, rising=False) is None
    falling = ramp(1e-9, 3e-9, 1.2, 0.0)
    assert m.crossing(falling, 0.6, 0, 5e-9, rising=False) == pytest.approx(2e-9)
    assert m.crossing(falling, 0.6, 0, 5e-9, rising=True) is None


def test_value_at_interpolates_and_refuses_outside():
    wave = ramp(1e-9, 2e-9, 0.0, 1.0)
    assert m.value_at(wave, 1.25e-9) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        m.value_at(wave, 11e-9)


def test_read_wrdata_reads_header_and_rejects_garbled():
    waves = m.read_wrdata(CASES / "wrdata_small.txt")
    assert sorted(waves) == ["q0", "xdut.sae"]
    assert waves["xdut.sae"][1][-1] == pytest.approx(1.2)
    with pytest.raises(ValueError):
        m.read_wrdata(CASES / "wrdata_garbled.txt")
    with pytest.raises(FileNotFoundError):
        m.read_wrdata(CASES / "no_such_file.txt")


# expected data and Q checks

def q_waves(words, timing, vdd=VDD):
    """Q waveforms that step to words[k] half way through cycle k."""
    waves = {}
    for j in range(m.BITS):
        times, values = [0.0], [vdd * m.bit(words[0], j)]
        for k, word in enumerate(words):
            t = (timing.rise(k) + 1.0) * 1e-9
            times += [t, t + 50e-12]
            values += [values[-1], vdd * m.bit(word, j)]
        times.append(timing.rise(len(words) + 1) * 1e-9)
        values.append(values[-1])
        waves[f"q{j}"] = (times, values)
    return waves


# a read of word 0, a write of word 2 and a read of word 1
READ_WRITE_READ = [m.Cycle("read", 0), m.Cycle("write", 2, 0x0F0F), m.Cycle("read", 1)]
READ_WRITE_READ_MEMORY = {0: 0x5555, 1: 0xAAAA}


def test_check_q_counts_right_bits_and_moves_in_writes():
    timing, memory, cycles = m.Timing(), READ_WRITE_READ_MEMORY, READ_WRITE_READ
    good = q_waves([0x5555, 0x5555, 0xAAAA], timing)
    assert m.check_q(cycles, timing, good, VDD, memory, 0xAAAA) == (32, 0)
    # one wrong bit in the last read, and a write that disturbed two bits
    bad = q_waves([0x5555, 0x5550, 0xAAAB], timing)
    assert m.check_q(cycles, timing, bad, VDD, memory, 0xAAAA) == (31, 2)


def test_check_q_counts_a_wrong_read_held_through_a_write_once():
    timing, memory, cycles = m.Timing(), READ_WRITE_READ_MEMORY, READ_WRITE_READ
    # bit 0 read wrong and held, unmoved, through the write
    held = q_waves([0x5554, 0x5554, 0xAAAA], timing)
    assert m.check_q(cycles, timing, held, VDD, memory, 0xAAAA) == (31, 0)
    # the same Q moving back to the right value in the write is a move
    back = q_waves([0x5554, 0x5555, 0xAAAA], timing)
    assert m.check_q(cycles, timing, back, VDD, memory, 0xAAAA) == (31, 1)


def test_expected_reads_refuses_unknown_word():
    with pytest.raises(ValueError):
        m.expected_reads([m.Cycle("read", 3)], {}, 0)


def test_pattern_changes_every_bit_on_every_read():
    cycles = m.pattern_cycles()
    assert len(cycles) == 64
    previous = m.inverse(m.checkerboard(0))
    memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    for want, is_read in m.expected_reads(cycles, memory, previous):
        if is_read:
            assert want ^ previous == m.ALL_ONES
            previous = want


def test_inputs_change_a_hold_time_after_the_edge():
    timing = m.Timing(hold_ns=0.1)
    waves = m.input_waves([m.Cycle("write", 1, 1), m.Cycle("read", 0)], timing, trim=15)
    # WE falls for the read, centred 0.1 ns after the first edge
    (_, _), (t0, _), (t1, _) = waves["WE"]
    assert (t0 + t1) / 2 == pytest.approx(timing.rise(0) + 0.1)
    assert waves["TRIM0"] == [(0.0, "{vdd}")]


# sign-off figures

def test_access_time_takes_the_last_bit_and_skips_partial_changes():
    timing = m.Timing()
    memory = {0: 0x5555, 1: 0xAAAA, 2: 0xAAAA}
    cycles = [m.Cycle("read", 0), m.Cycle("read", 1), m.Cycle("read", 2)]
    waves = q_waves([0x5555, 0xAAAA, 0xAAAA], timing)
    # bit 3 of the second read arrives 0.4 ns later than the others
    times, values = waves["q3"]
    shifted = [t + 0.4e-9 if timing.rise(1) * 1e-9 < t < timing.rise(2) * 1e-9 else t for t in times]
    waves["q3"] = (shifted, values)
    worst = search.access_time(cycles, timing, waves, VDD, memory, 0xAAAA)
    assert worst == pytest.approx(1.425, abs=1e-6)
    # the same waves in the other order of reads give the first read's 1.025 ns as the worst
    early = q_waves([0x5555, 0xAAAA, 0xAAAA], timing)
    assert search.access_time(cycles, timing, early, VDD, memory, 0xAAAA) == pytest.approx(1.025, abs=1e-6)
    assert search.access_time([m.Cycle("read", 2)], timing, q_waves([0xAAAA], timing), VDD, memory, 0xAAAA) is None


def test_precharge_margin_both_orders_and_overlap():
    off = [(1.0, 3.0), (6.0, 8.0)]
    assert post.precharge_margin(off, [(1.2, 2.5), (6.05, 7.0)]) == pytest.approx(0.05)
    assert post.precharge_margin(off, [(6.05, 7.0), (1.2, 2.5)]) == pytest.approx(0.05)
    assert post.precharge_margin(off, [(1.2, 3.1)]) == pytest.approx(-0.1)
    assert post.precharge_margin(off, [(4.0, 4.5)]) == pytest.approx(-0.5)
    assert post.precharge_margin(off, []) is None


def test_high_intervals_and_merge():
    wave = ([0, 1, 2, 3, 4, 5], [0, 1, 1, 0, 1, 1])
    assert post.high_intervals(wave, 0.5) == [(0.5, 2.5), (3.5, 5)]
    assert post.merge([(3, 4), (0, 1), (0.5, 2)]) == [(0, 2), (3, 4)]


def test_decks_are_current():
    import typeout

    assert typeout.main(["--check"]) == 0


def test_run_by_cycle_stops_on_the_clock_corners():
    cycles, timing = m.pattern_cycles(), m.Timing()
    lines = m.run_by_cycle(cycles, timing, "pattern")
    clock = {f"{t:.4f}n" for t, _ in m.input_waves(cycles, timing, trim=15)["CLK"]}
    stops = [line.split()[-1] for line in lines if line.startswith("stop when time gt ")]
    # one stop a cycle but the last, each where the clock starts its next rise
    assert len(stops) == len(cycles) - 1
    assert stops[:2] == ["5.9750n", "10.9750n"]
    assert set(stops) <= clock
    # each stop is deleted once it fires, before the next is set
    for index, line in enumerate(lines):
        if line.startswith("stop when"):
            assert lines[index + 1] in ("run", "resume") and lines[index + 2] == "delete all"
    assert lines.count("resume") == len(cycles) - 1 and lines.count("run") == 1
    echoes = [line for line in lines if line.startswith("echo pattern: cycle")]
    assert echoes == [f"echo pattern: cycle {k} of 64" for k in range(1, 65)]
    assert lines[-1] == "echo pattern: cycle 64 of 64"
    # a short run quits, so a resume never starts it over
    assert lines.count("quit 1") == len(cycles)


def test_run_by_cycle_of_one_cycle_runs_once():
    lines = m.run_by_cycle([m.Cycle("idle")], m.Timing(), "one")
    assert [line for line in lines if line in ("run", "resume")] == ["run"]
    assert not any(line.startswith("stop") for line in lines)
    assert lines[-1] == "echo one: cycle 1 of 1"


def sense_pulses(*edges):
    """SAE rising from 0.5 to 0.55 ns and falling from 1.5 to 1.55 ns after each edge (seconds)."""
    times, values = [0.0], [0.0]
    for t in edges:
        times += [t + 0.5e-9, t + 0.55e-9, t + 1.5e-9, t + 1.55e-9]
        values += [0, VDD, VDD, 0]
    return times + [20e-9], values + [0]


class Recorder(search.Bench):
    def __init__(self):
        self.vdd = VDD
        self.context = {"corner": "tt", "temp": "27"}


def test_r1_margin_from_wordline_or_end_of_read(monkeypatch):
    # SAE at its decision level, 50% here, so the margins below count from SAE 50%
    monkeypatch.setattr(search, "DECISION_LEVEL", {("tt", 27): 0.5})
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    timing = m.Timing()
    t0, t1 = timing.rise(0) * 1e-9, timing.rise(1) * 1e-9
    sae = sense_pulses(t0, t1)
    # word 0's wordline reaches the access level 0.2 ns after SAE; word 1's never rises
    wl0 = ramp(t0 + 0.6e-9, t0 + 0.8e-9, 0.0, VDD, stop=20e-9)
    wl1 = ([0, 20e-9], [0, 0])
    bench = Recorder()
    bench.record_r1({"xdut.sae": sae, "xdut.wl0": wl0, "xdut.wl1": wl1}, timing)
    opened = t0 + 0.6e-9 + 0.2e-9 * search.ACCESS_ON_V / VDD
    assert bench.r1 == pytest.approx((opened - (t0 + 0.525e-9)) * 1e12, abs=0.5)
    # the same reads the other way round: the never-opened read counts to its SAE fall and is not the worst
    bench = Recorder()
    bench.record_r1({"xdut.sae": sae, "xdut.wl0": wl1, "xdut.wl1": ramp(t1 + 0.6e-9, t1 + 0.8e-9, 0.0, VDD, stop=20e-9)}, timing)
    assert bench.r1 == pytest.approx((opened - (t0 + 0.525e-9)) * 1e12, abs=0.5)
    with pytest.raises(RuntimeError):
        Recorder().record_r1({"xdut.sae": ([0, 20e-9], [0, 0]), "xdut.wl0": wl0, "xdut.wl1": wl1}, timing)


def test_r1_margin_counts_from_the_decision_level(monkeypatch):
    monkeypatch.setattr(search, "DECISION_LEVEL", {("tt", 27): 0.25})
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    timing = m.Timing()
    t0, t1 = timing.rise(0) * 1e-9, timing.rise(1) * 1e-9
    sae = sense_pulses(t0, t1)
    wl0 = ramp(t0 + 0.6e-9, t0 + 0.8e-9, 0.0, VDD, stop=20e-9)
    wl1 = ramp(t1 + 0.7e-9, t1 + 0.9e-9, 0.0, VDD, stop=20e-9)
    bench = Recorder()
    senses = bench.record_r1({"xdut.sae": sae, "xdut.wl0": wl0, "xdut.wl1": wl1}, timing)
    opened = t0 + 0.6e-9 + 0.2e-9 * search.ACCESS_ON_V / VDD
    # SAE passes 25% of the supply at 0.5125 ns; the returned SAE times stay at 50%
    assert bench.r1 == pytest.approx((opened - (t0 + 0.5125e-9)) * 1e12, abs=0.5)
    assert senses == [pytest.approx(0.525, abs=1e-3), pytest.approx(0.525, abs=1e-3)]


def test_write_time_worst_column_and_unwritten_cell():
    timing = m.Timing()
    t0 = timing.rise(0) * 1e-9
    waves = {"xdut.wl3": ramp(t0 + 0.5e-9, t0 + 0.6e-9, 0.0, VDD, stop=12e-9)}
    for j in range(m.BITS):
        flip = t0 + 0.7e-9 + (0.3e-9 if j == 5 else 0.0)
        waves[m.cell_node(j, 3)] = ramp(flip - 0.05e-9, flip + 0.05e-9, VDD, 0.0, stop=12e-9)
        waves[m.cell_node(j, 3, "qb")] = ramp(flip - 0.05e-9, flip + 0.05e-9, 0.0, VDD, stop=12e-9)
    figures = post.write_figures(waves, VDD, 3, timing)
    assert figures["write_ns"] == pytest.approx(0.45, abs=1e-3)
    assert figures["unwritten_bits"] == 0
    # column 9 never flips: it counts as the whole cycle
    waves[m.cell_node(9, 3)] = ([0, 12e-9], [VDD, VDD])
    waves[m.cell_node(9, 3, "qb")] = ([0, 12e-9], [0, 0])
    figures = post.write_figures(waves, VDD, 3, timing)
    assert figures["unwritten_bits"] == 1
    assert figures["write_ns"] == pytest.approx((timing.rise(1) * 1e-9 - (t0 + 0.55e-9)) * 1e9, abs=1e-3)


def test_idle_presets_follow_the_first_cycle():
    def ic(lines):
        values = {}
        for line in lines:
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                values[node] = value
        return values

    write = ic(m.idle_lines(m.Cycle("write", 0b0101, 0x0002)))
    assert write["xdut.xctl.we_l"] == "{vdd}" and write["xdut.xctl.cen_l"] == "0"
    assert write["xdut.din1"] == "{vdd}" and write["xdut.din0"] == "0"
    assert write["xdut.a_l0"] == "{vdd}" and write["xdut.a_l1"] == "0" and write["xdut.a_l2"] == "{vdd}"
    assert write["xdut.xctl.rd"] == "0" and write["xdut.pch_b"] == "0"
    read = ic(m.idle_lines(m.Cycle("read", 3)))
    assert read["xdut.xctl.rd"] == "{vdd}" and read["xdut.din1"] == "0" and read["xdut.xctl.we_l"] == "0"
    idle = ic(m.idle_lines(m.Cycle("idle")))
    assert idle["xdut.xctl.cen_l"] == "{vdd}" and idle["xdut.xctl.req"] == "0" and idle["xdut.xctl.rd"] == "0"
    # a latch's inner nodes agree with its output
    assert write["xdut.xctl.xlatch_d1.x"] == "0" and write["xdut.xctl.xlatch_a1.x"] == "{vdd}"
    assert not any("xhold" in node for node in write)


def test_latch_margin_takes_the_last_input_and_late_arrivals():
    timing = m.Timing(duty=0.4)
    cycles = [m.Cycle("read", 0)] * 3
    edge1, edge2 = timing.rise(1) * 1e-9, timing.rise(2) * 1e-9
    stop = timing.rise(3) * 1e-9
    flat = ([0.0, stop], [0.0, 0.0])
    waves = {name: flat for name in post.LATCHED}
    # ahead of edge 1: A0 settles 300 ps early, D5 200 ps early; edge 2: WE arrives 50 ps after its edge
    waves["xdut.a_l0"] = ramp(edge1 - 320e-12, edge1 - 280e-12, 0.0, VDD, stop=stop)
    waves["xdut.din5"] = ramp(edge1 - 220e-12, edge1 - 180e-12, 0.0, VDD, stop=stop)
    waves["xdut.xctl.we_l"] = ramp(edge2 + 30e-12, edge2 + 70e-12, 0.0, VDD, stop=stop)
    assert post.latch_margin(waves, VDD, timing, cycles) == pytest.approx(-50e-12, abs=1e-13)
    waves["xdut.xctl.we_l"] = flat
    assert post.latch_margin(waves, VDD, timing, cycles) == pytest.approx(200e-12, abs=1e-13)
    # the same inputs named the other way round give the same worst
    waves["xdut.a_l0"], waves["xdut.din5"] = waves["xdut.din5"], waves["xdut.a_l0"]
    assert post.latch_margin(waves, VDD, timing, cycles) == pytest.approx(200e-12, abs=1e-13)
    # a falling input counts as well as a rising one
    waves["xdut.din5"] = ramp(edge1 - 120e-12, edge1 - 80e-12, VDD, 0.0, stop=stop)
    assert post.latch_margin(waves, VDD, timing, cycles) == pytest.approx(100e-12, abs=1e-13)
    assert post.latch_margin({name: flat for name in post.LATCHED}, VDD, timing, cycles) is None
    with pytest.raises(KeyError):
        post.latch_margin({"xdut.a_l0": flat}, VDD, timing, cycles)


def line_log(delays, slew=1.5):
    lines = [f"bitline_slew_mv_per_ps = {slew:.6e}"]
    lines += [f"sae_ps_{code}              =  {delay:.6e}" for code, delay in enumerate(delays)]
    return "\n".join(lines) + "\n"


def test_line_figures_take_the_smallest_step_in_either_place():
    delays = [800 + 120 * code for code in range(16)]
    late = list(delays)
    late[12:] = [d - 50 for d in delays[12:]]  # step 11 to 12 is 70 ps
    early = list(delays)
    early[1:] = [d - 50 for d in delays[1:]]  # step 0 to 1 is 70 ps
    for case, code in ((late, 11), (early, 0)):
        figures = post.line_figures(line_log(case), 0.8)
        assert figures["min_step_ps"] == pytest.approx(70)
        assert figures["min_step_code"] == code
        assert figures["min_step_mv"] == pytest.approx(70 * 1.5 * 0.8)
    backwards = list(delays)
    backwards[4] = delays[3] - 30
    assert post.line_figures(line_log(backwards), 0.8)["min_step_ps"] == pytest.approx(-30)


def test_line_figures_refuse_missing_or_garbled_logs():
    delays = [800 + 120 * code for code in range(16)]
    with pytest.raises(ValueError):
        post.line_figures(line_log(delays[:15]), 0.8)
    with pytest.raises(ValueError):
        post.line_figures(line_log(delays).replace("sae_ps_7              =  1.640000e+03", "sae_ps_7 = garbage"), 0.8)
    with pytest.raises(ValueError):
        post.line_figures(line_log(delays, slew=0.0), 0.8)
    with pytest.raises(ValueError):
        post.line_figures(line_log(delays) + "sae_ps_3 = 1.0\n", 0.8)


# sense timing of the calibrated bench

def test_bitline_probes_name_every_column_once():
    probes = post.bitline_probes()
    assert len(probes) == 2 * m.BITS == len(set(probes))
    assert "xdut.xcol0.bl" in probes and "xdut.xcol15.blb" in probes


def test_lowest_level_only_inside_reads():
    timing = m.Timing()
    cycles = [m.Cycle("write", 0, 0), m.Cycle("read", 0), m.Cycle("read", 1)]
    t1, t2 = timing.rise(1) * 1e-9, timing.rise(2) * 1e-9
    windows = post.read_windows(cycles, timing)
    assert windows == [(t1, timing.sample(1) * 1e-9), (t2, timing.sample(2) * 1e-9)]
    stop = timing.rise(3) * 1e-9
    # the write pulls bl to 0 V, the reads to 0.7 V and 0.9 V
    bl = ([0, 1.5e-9, 2e-9, 3e-9, t1 + 1e-9, t1 + 2e-9, t2 + 1e-9, t2 + 2e-9, stop],
          [VDD, VDD, 0.0, VDD, 0.7, VDD, 0.9, VDD, VDD])
    blb = ([0, stop], [VDD, VDD])
    waves = {"xdut.xcol0.bl": bl, "xdut.xcol0.blb": blb}
    assert post.lowest_level(waves, ["xdut.xcol0.bl", "xdut.xcol0.blb"], windows) == pytest.approx(0.7)
    # the same lines named the other way round
    assert post.lowest_level(waves, ["xdut.xcol0.blb", "xdut.xcol0.bl"], windows) == pytest.approx(0.7)
    assert post.lowest_level(waves, ["xdut.xcol0.bl"], windows[1:]) == pytest.approx(0.9)
    with pytest.raises(KeyError):
        post.lowest_level(waves, ["xdut.xcol1.bl"], windows)
    with pytest.raises(ValueError):
        post.lowest_level(waves, ["xdut.xcol0.bl"], [])


def sense_wave(edges, stop=20e-9):
    """SAE rising at each (start, 10 to 90% time) and falling 1 ns later."""
    times, values = [0.0], [0.0]
    for start, edge in edges:
        full = edge / 0.8
        times += [start, start + full, start + 1e-9, start + 1.05e-9]
        values += [0.0, VDD, VDD, 0.0]
    return times + [stop], values + [0.0]


def test_sense_edge_takes_the_slowest_read():
    timing = m.Timing()
    t0, t1 = timing.rise(0) * 1e-9, timing.rise(1) * 1e-9
    windows = [(t0, t1), (t1, timing.rise(2) * 1e-9)]
    waves = {"xdut.sae": sense_wave([(t0 + 1e-9, 100e-12), (t1 + 1e-9, 300e-12)])}
    assert post.sense_edge(waves, VDD, windows) == pytest.approx(300e-12, rel=1e-6)
    waves = {"xdut.sae": sense_wave([(t0 + 1e-9, 300e-12), (t1 + 1e-9, 100e-12)])}
    assert post.sense_edge(waves, VDD, windows) == pytest.approx(300e-12, rel=1e-6)
    # a falling edge is not a rise, and a read without SAE fails
    falling = ([0, t0 + 1e-9, t0 + 1.2e-9, 20e-9], [VDD, VDD, 0.0, 0.0])
    assert post.rise_time(falling, VDD, t0, t1) is None
    with pytest.raises(ValueError):
        post.sense_edge({"xdut.sae": falling}, VDD, windows)


def test_wordline_end_after_sense_enable():
    timing = m.Timing()
    cycles = [m.Cycle("read", 0), m.Cycle("read", 1)]
    t0, t1 = timing.rise(0) * 1e-9, timing.rise(1) * 1e-9
    sae = sense_wave([(t0 + 1e-9, 100e-12), (t1 + 1e-9, 100e-12)])
    sense0, sense1 = t0 + 1e-9 + 62.5e-12, t1 + 1e-9 + 62.5e-12

    def pulse(start, end):
        return ([0, start - 25e-12, start + 25e-12, end - 25e-12, end + 25e-12, 20e-9], [0, 0, VDD, VDD, 0, 0])

    waves = {"xdut.sae": sae, "xdut.wl0": pulse(t0 + 0.5e-9, sense0 + 120e-12), "xdut.wl1": pulse(t1 + 0.5e-9, sense1 + 500e-12)}
    assert post.wordline_end(waves, VDD, cycles, timing) == pytest.approx(500e-12, abs=1e-15)
    waves["xdut.wl0"], waves["xdut.wl1"] = pulse(t0 + 0.5e-9, sense0 + 500e-12), pulse(t1 + 0.5e-9, sense1 + 120e-12)
    assert post.wordline_end(waves, VDD, cycles, timing) == pytest.approx(500e-12, abs=1e-15)
    # a wordline that falls ahead of SAE gives a negative figure
    waves["xdut.wl0"], waves["xdut.wl1"] = pulse(t0 + 0.5e-9, sense0 - 50e-12), pulse(t1 + 0.5e-9, sense1 - 80e-12)
    assert post.wordline_end(waves, VDD, cycles, timing) == pytest.approx(-50e-12, abs=1e-15)
    # a wordline cut off below half the supply is timed at half of its own peak
    cut = ([0, t1 + 0.5e-9, t1 + 0.6e-9, sense1 + 30e-12, sense1 + 90e-12, 20e-9], [0, 0, 0.5, 0.5, 0, 0])
    waves["xdut.wl1"] = cut
    assert post.wordline_end(waves, VDD, cycles, timing) == pytest.approx(60e-12, abs=1e-15)
    # ... and fails when it stays there
    waves["xdut.wl1"] = ([0, t1 + 0.5e-9, t1 + 0.6e-9, 20e-9], [0, 0, 0.5, 0.5])
    with pytest.raises(ValueError):
        post.wordline_end(waves, VDD, cycles, timing)
    # a wordline that never opened is left out, a wordline that never falls fails
    waves["xdut.wl1"] = ([0, 20e-9], [0, 0])
    assert post.wordline_end(waves, VDD, cycles, timing) == pytest.approx(-50e-12, abs=1e-15)
    waves["xdut.wl0"] = ([0, 20e-9], [0, 0])
    with pytest.raises(ValueError):
        post.wordline_end(waves, VDD, cycles, timing)
    waves["xdut.wl0"] = ramp(t0 + 0.5e-9, t0 + 0.55e-9, 0.0, VDD, stop=20e-9)
    with pytest.raises(ValueError):
        post.wordline_end(waves, VDD, cycles, timing)
