"""The 64-word model and its parameters from the replica bench, on synthetic waveforms with known answers."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro as m  # noqa: E402
import model  # noqa: E402
import model64  # noqa: E402

VDD = 1.2
SHARE = 0.3
PS = 1e-3

# the synthetic macro, ns from each clock edge
WORDLINE = 0.30
TRIP = 0.55
LINE = {m.FIXED_CODE: 0.70, 15: 1.40}
SAE_EDGE = 0.1
CELL_START = 0.35
CELL_RISE = 0.1
Q_EDGE = 0.04
Q_DELAY = 0.30


@pytest.fixture
def macro64():
    m.configure(64)
    m.use_column_netlist(".subckt column64 bl blb vdd vss\n.ends\n")
    yield
    m.configure(16)


def rate(place, stored, column):
    """The synthetic half-cell's full rate, V/ns."""
    return 0.6 + 0.01 * column + 0.05 * place + 0.02 * stored


def ramp(t, middle, width, low, high):
    """A straight edge from low to high, halfway at middle."""
    share = min(max((t - middle) / width + 0.5, 0.0), 1.0)
    return low + (high - low) * share


def replica_waves(slow=None, step=0.005):
    """The replica bench's cycles as a synthetic macro would run them. slow ({(read, column): ns}) delays Q on a
    column in a read. Returns the waves and each read's SAE 50% time from its edge."""
    slow = slow or {}
    cycles, memory, q_start = m.replica_cycles()
    timing = m.Timing()
    expected = m.expected_reads(cycles, memory, q_start)
    top = m.WORDS - 1
    reads = {}
    for k, cycle in enumerate(cycles):
        line = LINE[15 if cycle.trim == 15 else m.FIXED_CODE]
        reads[k] = {"word": cycle.address, "read": cycle.op == "read", "sense": TRIP + line, "data": expected[k][0]}

    count = int(timing.rise(len(cycles)) / step)
    times = [i * step for i in range(count + 1)]
    names = ["xdut.sae", "xdut.rtrip", "xdut.wl0", f"xdut.wl{top}", *(f"q{j}" for j in range(m.BITS)),
             *(m.bitline(j, side) for j in range(m.BITS) for side in ("bl", "blb"))]
    values = {name: [] for name in names}
    for t in times:
        k = max(0, min(len(cycles) - 1, int((t - timing.first_edge_ns) // timing.period_ns)))
        local = t - timing.rise(k)
        read = reads[k]
        active = local >= 0 and read["read"]
        values["xdut.rtrip"].append(ramp(local, TRIP, 0.04, 0, VDD) if local < 3.0 else 0.0)
        values["xdut.sae"].append(ramp(local, read["sense"], SAE_EDGE, 0, VDD) if active and local < 3.5 else 0.0)
        for word in (0, top):
            opened = local >= 0 and cycles[k].op != "idle" and read["word"] == word and local < 3.0
            values[f"xdut.wl{word}"].append(ramp(local, WORDLINE, 0.08, 0, VDD) if opened else 0.0)
        for j in range(m.BITS):
            stored = m.bit(read["data"], j)
            drop = 0.0
            if active and local < 3.5 and read["word"] in (0, top):
                place = (0, top).index(read["word"])
                drop = min(model.foot(local, rate(place, stored, j), CELL_START, CELL_RISE), VDD)
            values[m.bitline(j, "blb" if stored else "bl")].append(VDD - drop)
            values[m.bitline(j, "bl" if stored else "blb")].append(VDD)
            before = m.bit(expected[k - 1][0] if k else q_start, j)
            moved = read["sense"] + Q_DELAY + slow.get((k, j), 0.0)
            level = before if local < 0 or not read["read"] else m.bit(read["data"], j)
            values[f"q{j}"].append(VDD * (ramp(local, moved, Q_EDGE, before, level) if active else level))
    seconds = [t * 1e-9 for t in times]
    return {name: (seconds, column) for name, column in values.items()}


@pytest.fixture
def waves(macro64):
    return replica_waves()


def fixed_sense(code):
    """SAE 50% that the model should take at a code: the trip, the line at the fixed code and the fine line's
    shape scaled between the two measured codes."""
    nominal = model64.FINE_LINE_PS
    scale = (LINE[15] - LINE[m.FIXED_CODE]) / (nominal[15] - nominal[m.FIXED_CODE])
    return TRIP + LINE[m.FIXED_CODE] + (nominal[code] - nominal[m.FIXED_CODE]) * scale


def test_parameters_known_answer(waves):
    params = model64.parameters(waves, VDD, SHARE)
    assert params.cell_words == (0, 63)
    assert params.t_sae[m.FIXED_CODE] == pytest.approx(TRIP + LINE[m.FIXED_CODE], abs=2 * PS)
    assert params.t_sae[15] == pytest.approx(TRIP + LINE[15], abs=2 * PS)
    assert params.t_sae[0] == pytest.approx(fixed_sense(0), abs=2 * PS)
    assert params.t_sae[9] == pytest.approx(fixed_sense(9), abs=2 * PS)
    # SAE crosses its decision level (30% of the supply) 20 ps ahead of its 50%
    lead = SAE_EDGE * (0.5 - SHARE)
    assert [a - b for a, b in zip(params.t_sae, params.t_dec)] == pytest.approx([lead] * 16, abs=2 * PS)
    assert params.v_leak == pytest.approx(0.0, abs=1e-3)
    assert params.o == [0.0] * 16
    for place in (0, 1):
        for stored in (0, 1):
            for j in (0, 7, 15):
                assert params.cell_r[place][stored][j] == pytest.approx(rate(place, stored, j), rel=0.02)
                assert params.cell_t_wl[place][stored][j] == pytest.approx(CELL_START, abs=5 * PS)
    # every other word takes the column's weakest half-cell, word 0's stored 0
    assert params.r == pytest.approx([rate(0, 0, j) for j in range(16)], rel=0.02)


def model_access(params, code, word, data):
    """The model's access for a read of data from word at code, from the known terms."""
    place = (0, 63).index(word)
    margins = [model.foot(params.t_dec[code], rate(place, m.bit(data, j), j), CELL_START, CELL_RISE)
               for j in range(16)]
    return params.t_sae[code] + params.tau * math.log(VDD / 2 / min(margins)) + params.t_out


def test_access_beside_the_transistors_known_answer(waves, tmp_path):
    figures = model64.model_figures(waves, VDD, SHARE, tmp_path)
    params = model64.parameters(waves, VDD, SHARE)
    # every Q bit moves Q_DELAY after SAE 50%, so t_out is that less the mean resolve term at SAE's split
    transistor = TRIP + LINE[m.FIXED_CODE] + Q_DELAY
    cycles, memory, q_start = m.replica_cycles()
    expected = m.expected_reads(cycles, memory, q_start)
    resolve = [params.tau * math.log(VDD / 2 / model.foot(TRIP + LINE[m.FIXED_CODE],
                                                          rate((0, 63).index(cycles[k].address), m.bit(expected[k][0], j), j),
                                                          CELL_START, CELL_RISE))
               for k in model64.fixed_reads(cycles) for j in range(16)]
    assert params.t_out == pytest.approx(Q_DELAY - sum(resolve) / len(resolve), abs=PS)
    errors = [abs(model_access(params, m.FIXED_CODE, cycles[k].address, expected[k][0]) - transistor) / transistor * 100
              for k in model64.fixed_reads(cycles)]
    assert figures["model_reads_right"] == 1
    assert figures["model_access_error_pct"] == pytest.approx(max(errors), abs=0.1)
    assert figures["model_access_error_pct"] < 1.0
    assert figures["model_access_ns"] == pytest.approx(transistor, rel=0.01)
    assert figures["model_code15_error_pct"] < 1.0
    assert (tmp_path / "model64.params").read_text().count("_w63_") == 6


@pytest.mark.parametrize("slow", [{(1, 5): 0.06, (4, 2): 0.03}, {(1, 5): 0.03, (4, 2): 0.06}], ids=["read1", "read4"])
def test_access_error_takes_the_worst_read(macro64, tmp_path, slow):
    # a column of read 1 or read 4 drives Q late: that read's access is 60 ps longer, the other's 30 ps
    figures = model64.model_figures(replica_waves(slow), VDD, SHARE, tmp_path)
    params = model64.parameters(replica_waves(slow), VDD, SHARE)
    cycles, memory, q_start = m.replica_cycles()
    expected = m.expected_reads(cycles, memory, q_start)
    late = {read: extra for (read, _), extra in slow.items()}
    errors = []
    for k in model64.fixed_reads(cycles):
        transistor = TRIP + LINE[m.FIXED_CODE] + Q_DELAY + late.get(k, 0.0)
        modelled = model_access(params, m.FIXED_CODE, cycles[k].address, expected[k][0])
        errors.append(abs(modelled - transistor) / transistor * 100)
    assert figures["model_access_error_pct"] == pytest.approx(max(errors), abs=0.1)
    assert figures["model_access_error_pct"] > 3.0


def test_line_table_scales_between_the_measured_codes():
    nominal = [100.0 + 10 * c + (5 if c >= 8 else 0) for c in range(16)]
    table = model64.line_table(0.5, 1.0, 2, nominal)
    assert table[2] == pytest.approx(0.5) and table[15] == pytest.approx(1.0)
    scale = 0.5 / (nominal[15] - nominal[2])
    assert table[0] == pytest.approx(0.5 - 20 * scale)
    assert table[8] - table[7] == pytest.approx(15 * scale)
    with pytest.raises(ValueError):
        model64.line_table(1.0, 0.5, 2, nominal)
    with pytest.raises(ValueError):
        model64.line_table(0.5, 1.0, 2, list(reversed(nominal)))


def test_fixed_reads_leave_out_the_code15_read_and_the_one_after():
    cycles = [m.Cycle("read", 0), m.Cycle("write", 1, 5), m.Cycle("read", 1), m.Cycle("read", 1, trim=15),
              m.Cycle("read", 0), m.Cycle("read", 1)]
    assert model64.fixed_reads(cycles) == [0, 2, 5]


def test_missing_or_garbled_waveforms_fail(waves, tmp_path):
    without = dict(waves)
    del without["xdut.rtrip"]
    with pytest.raises(ValueError, match="rtrip"):
        model64.parameters(without, VDD, SHARE)
    # RTRIP upside down: its rise comes as the replica resets, after SAE
    times, values = waves["xdut.rtrip"]
    with pytest.raises(ValueError, match="before the replica trips"):
        model64.parameters(dict(waves, **{"xdut.rtrip": (times, [VDD - v for v in values])}), VDD, SHARE)
    times, values = waves["xdut.sae"]
    with pytest.raises(ValueError, match="no replica trip or no sense enable"):
        model64.parameters(dict(waves, **{"xdut.sae": (times, [0.0] * len(values))}), VDD, SHARE)
    times, values = waves["q3"]
    with pytest.raises(ValueError, match="Q3 did not move"):
        model64.parameters(dict(waves, q3=(times, [values[0]] * len(values))), VDD, SHARE)


def test_a_model_that_cannot_run_raises(waves, tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="tau"):
        model64.model_figures(waves, VDD, SHARE, tmp_path, tau=0.0)
    # a 16-word parameter file names word 1's half-cells, which the 64-word model does not know
    params = model64.parameters(waves, VDD, SHARE)
    params.cell_words = (0, 1)
    (tmp_path / "terms.params").write_text(params.text("16-word names"))
    cycles, memory, q_start = m.replica_cycles()
    with pytest.raises(RuntimeError, match="unknown term 'r_w1_s0'"):
        model.run_cycles(tmp_path / "terms.params", tmp_path, cycles, m.FIXED_CODE, memory, q_start, 64)
    monkeypatch.setattr(model, "run_model_top", lambda *arguments: "read 0 access_ns 2.1 q 5555\n")
    with pytest.raises(RuntimeError):
        model64.model_figures(waves, VDD, SHARE, tmp_path)


def test_the_16_word_macro_is_refused(waves):
    m.configure(16)
    with pytest.raises(ValueError, match="configure"):
        model64.parameters(waves, VDD, SHARE)


def strong_cells(folder):
    """A 64-word parameter file with strong half-cells (1 V/ns) on words 0 and 63 and a weak column ramp
    (0.5 V/ns) on every other word, word 1 too."""
    columns = lambda value: [value] * 16
    cells = lambda value: [[[value] * 16 for _ in (0, 1)] for _ in (0, 1)]
    t_sae = [1.0 + 0.1 * c for c in range(16)]
    params = model.Parameters(vdd=VDD, v_leak=0.0, tau=0.02, t_out=0.3, t_sae=t_sae, t_dec=[t - 0.02 for t in t_sae],
                              r=columns(0.5), t_wl=columns(0.5), t_r=columns(0.0), cell_r=cells(1.0),
                              cell_t_wl=cells(0.5), cell_t_r=cells(0.0), cell_words=(0, 63))
    params.check()
    (folder / "terms.params").write_text(params.text("64 words"))
    return folder / "terms.params"


def test_64_word_model_gives_words_0_and_63_their_own_cells(tmp_path):
    strong_cells(tmp_path)
    memory = {0: 0xAAAA, 1: 0x5555, 62: 0xAAAA, 63: 0x5555}
    cycles = [m.Cycle("read", 63), m.Cycle("read", 62), m.Cycle("read", 1), m.Cycle("read", 0),
              m.Cycle("write", 40, 0x1234), m.Cycle("read", 40, trim=4)]
    found = model.run_cycles(tmp_path / "terms.params", tmp_path, cycles, 2, memory, 0xAAAA, 64)
    # at code 2 the split is 0.68 V on a strong cell and 0.34 V on the column ramp
    strong = 1.2 + 0.02 * math.log(0.6 / 0.68) + 0.3
    weak = 1.2 + 0.02 * math.log(0.6 / 0.34) + 0.3
    assert found[0] == (pytest.approx(strong, abs=PS), 0x5555)
    assert found[1] == (pytest.approx(weak, abs=PS), 0xAAAA)
    assert found[2] == (pytest.approx(weak, abs=PS), 0x5555)
    assert found[3] == (pytest.approx(strong, abs=PS), 0xAAAA)
    # word 40 at code 4: 1.4 ns, split 0.44 V, and only the bits that change move
    assert found[5] == (pytest.approx(1.4 + 0.02 * math.log(0.6 / 0.44) + 0.3, abs=PS), 0x1234)
    with pytest.raises(RuntimeError, match="line 6"):
        model.run_cycles(tmp_path / "terms.params", tmp_path, [m.Cycle("read", 64)], 2, memory, 0xAAAA, 64)


def test_64_word_model_runs_no_calibration(tmp_path):
    with pytest.raises(RuntimeError, match="runs only a bench's cycles"):
        model.run_model_top(tmp_path, [f"+params={strong_cells(tmp_path)}"], "model.log", 64)
