"""The model's testbench on a bench's own cycles, and the read-by-read comparison with the transistors."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import macro as m  # noqa: E402
import model  # noqa: E402
import search  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "cal_tt.params"
PS = 1e-3


def model_read(params, code, address, word, before):
    """(access ns or None, Q) of the model's read of word (stored at address) at code with Q at before, from the
    parameter file's terms. Only this helper knows the file's format."""
    terms = {}
    for line in Path(params).read_text().split("\n"):
        fields = line.split("#")[0].split()
        if fields:
            terms[fields[0]] = [float(value) for value in fields[1:]]
    t_sae, t_dec = terms["t_sae"][code], terms["t_dec"][code]
    q, last = 0, None
    for i in range(m.BITS):
        stored = m.bit(word, i)
        suffix = f"_w{address}_s{stored}" if address < 2 else ""
        r, t_wl, t_r = (terms[name + suffix][i] for name in ("r", "t_wl", "t_r"))
        if t_dec <= t_wl:
            split = 0.0
        elif t_dec < t_wl + t_r:
            split = r * (t_dec - t_wl) ** 2 / (2 * t_r)
        else:
            split = r * (t_dec - t_wl - t_r / 2)
        direction = 1 if stored else -1
        margin = split - terms["v_leak"][0] - direction * terms["o"][i]
        read = stored if margin > 0 else 1 - stored
        q |= read << i
        if read != m.bit(before, i):
            access = t_sae + terms["tau"][0] * math.log(terms["v_half"][0] / abs(margin)) + terms["t_out"][0]
            last = access if last is None else max(last, access)
    return last, q


def expected_model(cycles, trim, memory, q_start):
    """model_read over the reads of a list, with writes applied and Q carried from read to read."""
    memory, q, reads = dict(memory), q_start, {}
    for k, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        elif cycle.op == "read":
            reads[k] = model_read(PARAMS, trim if cycle.trim is None else cycle.trim, cycle.address, memory[cycle.address], q)
            q = reads[k][1]
    return reads


def assert_reads(found, wanted):
    assert set(found) == set(wanted)
    for k, (access, q) in wanted.items():
        assert found[k][1] == q, f"cycle {k}"
        if access is None:
            assert found[k][0] is None, f"cycle {k}"
        else:
            assert found[k][0] == pytest.approx(access, abs=PS), f"cycle {k}"


# cycles on the model

def test_reads_at_the_given_trim_and_their_own(tmp_path):
    memory, q_start = {0: 0x5555, 1: 0xAAAA, 2: 0xFFFF}, 0xAAAA
    # code 4 decides before the wordline, so only the drivers' -8.75 mV offset decides the last read: every bit
    # comes out 1, half of them wrong, and Q stays as the read of word 2 left it
    cycles = [m.Cycle("read", 0), m.Cycle("read", 1, trim=5), m.Cycle("idle"), m.Cycle("read", 2),
              m.Cycle("read", 2), m.Cycle("read", 0, trim=4)]
    found = model.run_cycles(PARAMS, tmp_path, cycles, 9, memory, q_start)
    wanted = expected_model(cycles, 9, memory, q_start)
    assert wanted[4] == (None, 0xFFFF)
    assert wanted[5] == (None, 0xFFFF)
    assert_reads(found, wanted)
    # one code earlier is a few picoseconds faster
    assert found[1][0] < found[0][0] - 10 * PS


def test_write_then_read_of_that_word(tmp_path):
    memory, q_start = {3: 0x0F0F}, 0x0000
    cycles = [m.Cycle("write", 3, 0x1234), m.Cycle("read", 3), m.Cycle("idle"), m.Cycle("write", 3, 0xEDCB),
              m.Cycle("read", 3, trim=6)]
    found = model.run_cycles(PARAMS, tmp_path, cycles, 11, memory, q_start)
    assert found[1][1] == 0x1234 and found[4][1] == 0xEDCB
    assert_reads(found, expected_model(cycles, 11, memory, q_start))
    assert (tmp_path / "model_cycles.txt").read_text().split("\n")[:4] == ["memory 3 0f0f", "q 0000", "write 3 1234",
                                                                          "read 3"]


def test_a_cycle_the_testbench_refuses_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="line 3"):
        model.run_cycles(PARAMS, tmp_path, [m.Cycle("read", 16)], 9, {0: 0x5555}, 0)
    with pytest.raises(ValueError):
        model.run_cycles(PARAMS, tmp_path, [m.Cycle("jump", 1)], 9, {0: 0x5555}, 0)


@pytest.fixture(scope="module")
def model_top(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model_top") / "model.vvp"
    logic.compile_bench(binary, [ROOT / source for source in model.MODEL_SOURCES])
    return binary


def run_text(folder, binary, text, trim="9"):
    (folder / "cycles.txt").write_text(text)
    command = ["vvp", "-n", str(binary), f"+params={PARAMS}", f"+cycles={folder / 'cycles.txt'}"]
    done = subprocess.run(command + ([f"+trim={trim}"] if trim is not None else []), capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("text, line", [
    ("q aaaa\nread 16\n", 2),
    ("q aaaa\nread\n", 2),
    ("q aaaa\nread 1 2\n", 2),
    ("q aaaa\nwrite 3\n", 2),
    ("q aaaa\nwrite 3 12345\n", 2),
    ("q aaaa\nwrite 3 12g4\n", 2),
    ("q aaaa\nread 3 trim\n", 2),
    ("q aaaa\nread 3 trim 16\n", 2),
    ("q aaaa\nread 3 code 4\n", 2),
    ("q aaaa\nidle 3\n", 2),
    ("q aaaa\njump 3\n", 2),
    ("q aaaa\nread 1\nmemory 1 5555\n", 3),
    ("memory 1 5555\nmemory 1 aaaa\nq 0\nread 1\n", 2),
    ("memory -1 5555\nq 0\nread 1\n", 1),
    ("q aaaa\n\nq 5555\nread 1\n", 3),
], ids=["address", "no_address", "extra_value", "no_data", "long_word", "not_hex", "no_code", "code_16", "not_trim",
        "idle_address", "unknown", "memory_late", "word_twice", "negative_word", "q_twice"])
def test_garbled_cycles_file_fails_at_its_line(tmp_path, model_top, text, line):
    code, output = run_text(tmp_path, model_top, text)
    assert code != 0
    assert f"cycles.txt line {line}:" in output


@pytest.mark.parametrize("text, trim", [("read 1\n", "9"), ("q aaaa\n", "9"), ("q aaaa\nread 1\n", None),
                                        ("q aaaa\nread 1\n", "16"), ("q aaaa\nread 1\n", "x")],
                         ids=["no_q", "no_cycle", "no_trim", "trim_16", "trim_word"])
def test_cycles_run_without_q_cycles_or_trim_fails(tmp_path, model_top, text, trim):
    code, output = run_text(tmp_path, model_top, "memory 1 5555\n" + text, trim)
    assert code != 0
    assert "FATAL" in output


def test_missing_cycles_file_fails(tmp_path, model_top):
    done = subprocess.run(["vvp", "-n", str(model_top), f"+params={PARAMS}", f"+cycles={tmp_path / 'none.txt'}",
                           "+trim=9"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_read_lines_missing_garbled_or_extra_fail():
    cycles = [m.Cycle("read", 0), m.Cycle("write", 1, 5), m.Cycle("read", 1)]
    good = "read 0 access_ns 1.7590 q 5555\nread 2 access_ns none q 5555\n"
    assert model.parse_reads(good, cycles) == {0: (pytest.approx(1.759), 0x5555), 2: (None, 0x5555)}
    for text in ("read 0 access_ns 1.7590 q 5555\n", "read 0 access_ns 1.7590 q 5555\nread 2 access_ns q 5555\n",
                 good + "read 1 access_ns none q 0005\n", good + "read 2 access_ns none q 5555\n",
                 "read 0 access_ns 1.7590 q 55x5\nread 2 access_ns none q 5555\n"):
        with pytest.raises(RuntimeError):
            model.parse_reads(text, cycles)


# transistors beside the model

VDD = 1.2


def q_waves(words, crossings, timing):
    """Q waveforms that step to words[k] at crossings[k] ns after edge k (all bits together)."""
    waves = {}
    for j in range(m.BITS):
        times, values = [0.0], [VDD * m.bit(words[0] ^ m.ALL_ONES, j)]
        for k, (word, after) in enumerate(zip(words, crossings)):
            t = (timing.rise(k) + after) * 1e-9
            times += [t - 25e-12, t + 25e-12]
            values += [values[-1], VDD * m.bit(word, j)]
        times.append(timing.rise(len(words) + 1) * 1e-9)
        values.append(values[-1])
        waves[f"q{j}"] = (times, values)
    return waves


def test_read_access_times_by_read():
    timing = m.Timing()
    memory = {0: 0x5555, 1: 0xAAAA}
    cycles = [m.Cycle("read", 0), m.Cycle("write", 2, 0), m.Cycle("read", 1), m.Cycle("read", 1)]
    waves = q_waves([0x5555, 0x5555, 0xAAAA, 0xAAAA], [1.2, 1.0, 1.5, 1.0], timing)
    times = search.read_access_times(cycles, timing, waves, VDD, memory, 0xAAAA)
    # the last read leaves Q as it was, so it is not timed
    assert times == {0: pytest.approx(1.2, abs=1e-6), 2: pytest.approx(1.5, abs=1e-6)}
    assert search.access_time(cycles, timing, waves, VDD, memory, 0xAAAA) == pytest.approx(1.5, abs=1e-6)


EXPECTED = [(0x5555, True), (0x5555, False), (0xAAAA, True), (0xAAAA, True), (0x5555, True)]


def test_comparison_takes_the_worst_either_way():
    # read 2 is the slower on both, read 0 the one the model misses by more; read 4 is the model's alone
    transistor = {0: 1.0, 2: 1.2}
    modelled = {0: (1.1, 0x5555), 2: (1.26, 0xAAAA), 3: (None, 0xAAAA), 4: (3.0, 0x5555)}
    assert search.compare_access(transistor, modelled, EXPECTED) == pytest.approx((1.2, 1.26, 10.0))
    transistor = {0: 1.2, 2: 1.0}
    modelled = {0: (1.26, 0x5555), 2: (1.1, 0xAAAA), 3: (None, 0xAAAA), 4: (3.0, 0x5555)}
    assert search.compare_access(transistor, modelled, EXPECTED) == pytest.approx((1.2, 1.26, 10.0))
    # a model that is fast counts the same as one that is slow
    assert search.compare_access({0: 1.0}, {0: (0.9, 0x5555)}, EXPECTED) == pytest.approx((1.0, 0.9, 10.0))


def test_comparison_fails_without_a_shared_read_or_on_a_wrong_word():
    with pytest.raises(ValueError, match="share no"):
        search.compare_access({0: 1.0}, {2: (1.1, 0xAAAA)}, EXPECTED)
    with pytest.raises(ValueError, match="share no"):
        search.compare_access({}, {0: (1.1, 0x5555)}, EXPECTED)
    with pytest.raises(ValueError, match="not aaaa"):
        search.compare_access({0: 1.0, 2: 1.2}, {0: (1.1, 0x5555), 2: (1.2, 0xAAAB)}, EXPECTED)
    with pytest.raises(ValueError, match="did not move"):
        search.compare_access({0: 1.0}, {0: (None, 0x5555)}, EXPECTED)


def test_comparison_of_the_model_run_with_itself_scaled(tmp_path):
    memory = {a: m.inverse(m.checkerboard(a)) for a in range(m.WORDS)}
    q_start = m.inverse(m.checkerboard(0))
    cycles = m.pattern_cycles()
    modelled = model.run_cycles(PARAMS, tmp_path, cycles, 9, memory, q_start)
    assert len(modelled) == 32
    transistor = {k: access * 1.25 for k, (access, _) in modelled.items()}
    worst, worst_model, error = search.compare_access(transistor, modelled, m.expected_reads(cycles, memory, q_start))
    assert worst_model == pytest.approx(max(access for access, _ in modelled.values()))
    assert worst == pytest.approx(1.25 * worst_model)
    assert error == pytest.approx(20.0)


def test_report_takes_the_comparison_over_the_sequence(capsys):
    search.report_access(1.2, {"cal_error": 0, "model_access_ns": 1.5}, (1.2, 1.26, 10.0))
    assert capsys.readouterr().out.split("\n")[:3] == ["access_ns = 1.2000", "model_access_ns = 1.2600",
                                                       "model_error_pct = 10.00"]
    search.report_access(1.2, {"cal_error": 0, "model_access_ns": 1.5}, None)
    assert "model_error_pct = 25.00" in capsys.readouterr().out
    search.report_access(1.2, None, None)
    assert "model_access_ns" not in capsys.readouterr().out
