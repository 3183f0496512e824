import math
import re
import shutil
import subprocess

import pytest

import logic
import model

ROOT = logic.ROOT
MODEL = ROOT / "rtl" / "daecol_model.sv"
CAL = ROOT / "rtl" / "daecol_cal.sv"
MODEL_TOP = ROOT / "benches" / "model_top.sv"


def tool(name):
    found = shutil.which(name)
    if not found:
        pytest.fail(f"{name} is not installed")
    return found


def params_text(t_wl=0.5, v_leak=0.0, tau=0.05, t_out=0.3, v_half=0.6, r=0.2, t_r=0.0, offsets=None,
                t_sae=" ".join(f"{1.0 + 0.1 * code:.1f}" for code in range(16)), t_dec=None, columns=None, cells=None):
    """Terms with one ramp for every column and half-cell and t_dec at t_sae unless given. columns
    {(name, column): value} and cells {(name, word, stored, column): value} change single ramp terms."""
    columns, cells, offsets = columns or {}, cells or {}, offsets or {}
    ramp = {"r": r, "t_wl": t_wl, "t_r": t_r}
    line = lambda value_of: " ".join(str(value_of(column)) for column in range(16))
    lines = [f"v_leak {v_leak}", f"tau {tau}", f"t_out {t_out}", f"v_half {v_half}", f"t_sae {t_sae}",
             f"t_dec {t_dec or t_sae}", f"o {line(lambda j: offsets.get(j, 0))}"]
    lines += [f"{name} {line(lambda j: columns.get((name, j), ramp[name]))}" for name in ramp]
    lines += [f"{name}_w{word}_s{stored} {line(lambda j: cells.get((name, word, stored, j), ramp[name]))}"
              for name in ramp for word in (0, 1) for stored in (0, 1)]
    return "# test terms\n" + "\n".join(lines) + "\n"


# model probe

PROBE = """`timescale 1ns/1ps
module probe;
  logic CLK = 1'b0, CEN = 1'b1, WE = 1'b0;
  logic [3:0] A = 4'd0, TRIM = 4'd15;
  logic [15:0] D = 16'h0000;
  wire [15:0] Q;
  realtime edge_time = 0.0;
  daecol_model dut (.*);
  always #2.5 CLK = ~CLK;
  always @(posedge CLK) edge_time = $realtime;
  always @(Q) $display("change %h %.4f", Q, $realtime - edge_time);
  initial begin
    @(negedge CLK);
    $display("step q %h", Q);
STEPS
    $finish;
  end
endmodule
"""


def write(address, data):
    return f"CEN = 1'b0; WE = 1'b1; A = {address}; D = {data};"


def read(address, trim):
    return f"CEN = 1'b0; WE = 1'b0; A = {address}; TRIM = {trim};"


def probe_output(tmp_path, params, steps):
    """Each step is one access then an idle cycle. Returns the probe's lines: Q after each step, the first
    being Q before any, and each Q change with its delay from the clock edge."""
    lines = [f"    {step}\n    @(negedge CLK);\n    CEN = 1'b1;\n    @(negedge CLK);\n    $display(\"step q %h\", Q);"
             for step in steps]
    bench = tmp_path / "probe.sv"
    bench.write_text(PROBE.replace("STEPS", "\n".join(lines)))
    (tmp_path / "terms.params").write_text(params)
    executable = tmp_path / "probe"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(executable), str(MODEL), str(bench)], check=True)
    result = subprocess.run([tool("vvp"), "-n", str(executable), f"+params={tmp_path / 'terms.params'}"],
                            capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def run_probe(tmp_path, params, steps):
    """Q after each step, the first entry being Q before any, and the delays from the clock edge of the Q
    changes in each step."""
    values, changes = [], []
    for line in probe_output(tmp_path, params, steps):
        fields = line.split()
        if fields[:2] == ["step", "q"]:
            values.append(fields[2])
            changes.append([])
        elif fields[:1] == ["change"]:
            changes[-1].append(float(fields[2]))
    assert len(values) == len(steps) + 1
    return values, changes[:len(steps)]


def test_model_split_of_exactly_zero_reads_wrong_unless_the_offset_helps(tmp_path):
    # t_wl equals t_sae[5] and there is no leakage, so every column's split at code 5 is exactly 0
    params = params_text(t_wl=1.5, r=1.0, offsets={1: -0.001, 2: 0.001})
    values, _ = run_probe(tmp_path, params, [write(0, "16'hFFFF"), write(1, "16'h0000"), read(0, 5), read(1, 5)])
    assert values[3] == "0002"
    assert values[4] == "fffb"


def test_model_split_just_above_and_below_the_offset(tmp_path):
    # split 0.05 V at code 5 (0.1 V/ns for 0.5 ns), offsets 1 mV either side of it in each direction
    params = params_text(t_wl=1.0, r=0.1, offsets={0: 0.049, 1: 0.051, 2: -0.049, 3: -0.051})
    values, _ = run_probe(tmp_path, params, [write(0, "16'hFFFF"), write(1, "16'h0000"), read(0, 5), read(1, 5)])
    assert values[3] == "fffd"
    assert values[4] == "0008"


def test_model_leakage_takes_away_from_the_split(tmp_path):
    steps = [write(2, "16'h00FF"), read(2, 5)]
    values, _ = run_probe(tmp_path, params_text(t_wl=1.0, r=0.1, v_leak=0.049), steps)
    assert values[2] == "00ff"
    values, _ = run_probe(tmp_path, params_text(t_wl=1.0, r=0.1, v_leak=0.051), steps)
    assert values[2] == "ff00"


def test_model_write_then_read_and_q_held_through_a_write(tmp_path):
    values, changes = run_probe(tmp_path, params_text(), [write(3, "16'h1234"), write(5, "16'hABCD"), read(3, 5),
                                                          write(3, "16'h5A5A"), read(5, 5), read(3, 5)])
    assert values[0] == "xxxx"
    assert values[1:] == ["xxxx", "xxxx", "1234", "1234", "abcd", "5a5a"]
    assert changes[3] == []


def test_model_access_time_by_hand(tmp_path):
    # code 5: t_sae 1.5 ns, split 0.2 V/ns x 1.0 ns = 0.2 V, so 1.5 + 0.05 ln(0.6 / 0.2) + 0.3 = 1.8549 ns;
    # column 4 with o = 0.1 V has 0.1 V of margin for a 1, 1.5 + 0.05 ln 6 + 0.3 = 1.8896 ns
    _, changes = run_probe(tmp_path, params_text(offsets={4: 0.1}), [write(0, "16'hFFFF"), read(0, 5)])
    assert changes[1] == [pytest.approx(1.8549, abs=0.0015), pytest.approx(1.8896, abs=0.0015)]


def test_model_access_time_at_the_smallest_margin(tmp_path):
    # a split of exactly 0 resolves on 0.1 mV: 1.5 + 0.05 ln(0.6 / 1e-4) + 0.3 = 2.2350 ns
    _, changes = run_probe(tmp_path, params_text(t_wl=1.5), [write(0, "16'hFFFF"), read(0, 5)])
    assert changes[1] == [pytest.approx(2.2350, abs=0.0015)]


# t_dec 0.2 ns ahead of t_sae, so code 5 decides at 1.3 ns and times from 1.5 ns. v_leak is 2 mV throughout.
# Word 0 (stored 1), column 3: 0.4 V/ns from 1.0 ns over a 0.2 ns rise, on the line at 1.3 ns,
#   0.4 (1.3 - 1.0 - 0.1) - 0.002 = 0.078 V
# Word 0 (stored 1), column 6: 1.0 V/ns from 1.2 ns over a 0.25 ns rise, on the parabola,
#   1.0 x 0.1^2 / 0.5 - 0.002 = 0.018 V
# Word 5, columns 3, 10 and 11: 0.5 V/ns from 1.1 ns over a 0.3 ns rise, on the parabola,
#   0.5 x 0.2^2 / 0.6 - 0.002 = 0.031333 V
# Everything else: 0.2 V/ns from 0.5 ns, 0.2 x 0.8 - 0.002 = 0.158 V
# Stored-0 cells of word 0 and every cell of word 1 get 2 V/ns on column 3, which would show if read.
FOOT_CELLS = {("r", 0, 1, 3): 0.4, ("t_wl", 0, 1, 3): 1.0, ("t_r", 0, 1, 3): 0.2,
              ("r", 0, 1, 6): 1.0, ("t_wl", 0, 1, 6): 1.2, ("t_r", 0, 1, 6): 0.25,
              ("r", 0, 0, 3): 2.0, ("r", 1, 0, 3): 2.0, ("r", 1, 1, 3): 2.0}
FOOT_COLUMNS = {(name, column): value for column in (3, 10, 11)
                for name, value in (("r", 0.5), ("t_wl", 1.1), ("t_r", 0.3))}
FOOT_DEC = " ".join(f"{0.8 + 0.1 * code:.1f}" for code in range(16))


def foot_params(offsets=None):
    return params_text(v_leak=0.002, t_dec=FOOT_DEC, columns=FOOT_COLUMNS, cells=FOOT_CELLS, offsets=offsets)


def test_model_foot_access_of_words_0_and_5(tmp_path):
    # 1.5 + 0.05 ln(0.6 / split) + 0.3 ns for splits of 0.158, 0.078, 0.031333 and 0.018 V
    steps = [write(0, "16'hFFFF"), write(5, "16'h0000"), read(0, 5), read(5, 5)]
    values, changes = run_probe(tmp_path, foot_params(), steps)
    assert values[3:] == ["ffff", "0000"]
    assert changes[2] == [pytest.approx(1.8667, abs=0.0015), pytest.approx(1.9020, abs=0.0015),
                          pytest.approx(1.9753, abs=0.0015)]
    assert changes[3] == [pytest.approx(1.8667, abs=0.0015), pytest.approx(1.9476, abs=0.0015)]


def test_model_foot_split_against_the_offsets(tmp_path):
    # 1 mV or more either side of each split: word 0 column 3 right, column 6 wrong (Q 0); word 5 column 10
    # right, column 11 wrong (Q 1), where a stored 0 counts the offset with the other sign
    offsets = {3: 0.077, 6: 0.019, 10: -0.030, 11: -0.0325}
    steps = [write(0, "16'hFFFF"), write(5, "16'h0000"), read(0, 5), read(5, 5)]
    values, _ = run_probe(tmp_path, foot_params(offsets), steps)
    assert values[3:] == ["ffbf", "0800"]


def test_model_and_parameters_agree_on_every_half_cell(tmp_path):
    # a ramp of its own for each half-cell of words 0 and 1 and each column of word 5, several on the parabola
    # at code 5; every timed read flips every bit of Q, so each bit's delay shows
    columns = range(16)
    params = model.Parameters(
        vdd=1.2, v_leak=0.001, tau=0.03, t_out=0.25,
        t_sae=[1.0 + 0.1 * c for c in range(16)], t_dec=[0.85 + 0.1 * c for c in range(16)],
        r=[0.3 + 0.02 * j for j in columns], t_wl=[1.0 + 0.01 * j for j in columns],
        t_r=[0.2 + 0.015 * j for j in columns],
        cell_r=[[[0.25 + 0.03 * j + 0.2 * w + 0.1 * s for j in columns] for s in (0, 1)] for w in (0, 1)],
        cell_t_wl=[[[0.95 + 0.01 * j + 0.04 * w + 0.02 * s for j in columns] for s in (0, 1)] for w in (0, 1)],
        cell_t_r=[[[0.05 + 0.015 * j + 0.03 * w + 0.01 * s for j in columns] for s in (0, 1)] for w in (0, 1)],
        o=[0.004 * (-1) ** j for j in columns])
    params.check()
    pattern = 0x5A3C
    steps = [write(0, "16'h5A3C"), write(1, "16'hA5C3"), write(5, "16'hA5C3"), read(5, 5), read(0, 5), read(1, 5),
             write(0, "16'hA5C3"), write(1, "16'h5A3C"), write(5, "16'h5A3C"), read(1, 5), read(0, 5), read(5, 5)]
    inverse = pattern ^ 0xFFFF
    timed = {4: (0, pattern), 5: (1, inverse), 9: (1, pattern), 10: (0, inverse), 11: (5, pattern)}

    on_parabola = 0
    for word, data in timed.values():
        for j in columns:
            _, t_wl, t_r = params.ramp(j, word, (data >> j) & 1)
            on_parabola += t_wl < params.t_dec[5] < t_wl + t_r
    assert on_parabola >= 10

    step, before, delays = -1, None, {}
    for line in probe_output(tmp_path, params.text("test terms"), steps):
        fields = line.split()
        if fields[:2] == ["step", "q"]:
            step += 1
            before = fields[2]
        elif fields[:1] == ["change"] and step in timed:
            moved = int(fields[1], 16) ^ int(before, 16)
            for j in columns:
                if (moved >> j) & 1:
                    delays.setdefault((step, j), float(fields[2]))
    for step, (word, data) in timed.items():
        for j in columns:
            stored = (data >> j) & 1
            margin = params.split(j, 5, word, stored) - (1 if stored else -1) * params.o[j]
            access = params.t_sae[5] + params.tau * math.log(params.v_half / max(abs(margin), 1e-4)) + params.t_out
            assert margin > 0
            assert delays[(step, j)] == pytest.approx(access, abs=0.0015), (word, stored, j)


def test_model_unknown_inputs(tmp_path):
    steps = [write(3, "16'h1234"), read(3, 5), read("4'bx", 5), read(3, 5),
             "CEN = 1'b0; WE = 1'bx; A = 3; D = 16'h0F0F;", read(3, 5), read(3, "4'bx")]
    values, _ = run_probe(tmp_path, params_text(), steps)
    assert values[2:] == ["1234", "xxxx", "1234", "xxxx", "xxxx", "xxxx"]


GOOD = params_text()


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("tau 0.05\n", ""),
    GOOD + "tau 0.05\n",
    GOOD + "t_late 1.0\n",
    GOOD.replace("t_sae 1.0 ", "t_sae "),
    GOOD.replace("r 0.2 ", "r 0.2 0.2 0.2 "),
    GOOD.replace("tau 0.05", "tau 0.05 0.06"),
    GOOD.replace("tau 0.05", "tau"),
    GOOD.replace("t_out 0.3", "t_out 0.3.1"),
    GOOD.replace("t_out 0.3", "t_out abc"),
    GOOD.replace("t_out 0.3", "t_out 3e"),
    GOOD.replace("t_out 0.3", "t_out 0.3ns"),
    GOOD.replace("v_half 0.6", "v_half 0"),
    GOOD.replace("t_r_w1_s1 ", "# t_r_w1_s1 "),
    GOOD.replace("t_dec 1.0 ", "t_dec "),
    GOOD.replace("r_w1_s0 0.2 ", "r_w1_s0 0.2 0.2 "),
    GOOD + "t_wl_w0_s1 " + " ".join(["0.5"] * 16) + "\n",
    GOOD.replace("t_r_w0_s1 0.0 ", "t_r_w0_s1 -0.01 "),
    GOOD.replace("t_r 0.0 ", "t_r -0.01 "),
], ids=["empty", "missing", "twice", "unknown", "short", "long", "two_values", "no_value", "two_points",
        "word", "bare_exponent", "unit", "zero_v_half", "missing_cell", "short_decision", "long_cell", "twice_cell",
        "negative_cell_rise", "negative_rise"])
def test_model_refuses_a_garbled_parameter_file(tmp_path, text):
    (tmp_path / "terms.params").write_text(text)
    result = run_model_top(tmp_path, f"+params={tmp_path / 'terms.params'}")
    assert result.returncode != 0
    assert "daecol_model" in result.stdout + result.stderr


def test_model_refuses_a_missing_parameter_file(tmp_path):
    for plusargs in ([f"+params={tmp_path / 'none.params'}"], []):
        result = run_model_top(tmp_path, *plusargs)
        assert result.returncode != 0
        assert "daecol_model" in result.stdout + result.stderr


def test_model_reads_comments_and_exponents(tmp_path):
    text = GOOD.replace("tau 0.05", "tau 5e-2   # ns").replace("t_out 0.3", "\tt_out +3.0E-1") + "# end\n"
    _, changes = run_probe(tmp_path, text, [write(0, "16'hFFFF"), read(0, 5)])
    assert changes[1] == [pytest.approx(1.8549, abs=0.0015)]


# calibration on the model

def run_model_top(tmp_path, *plusargs):
    executable = tmp_path / "model"
    if not executable.exists():
        subprocess.run([tool("iverilog"), "-g2012", "-o", str(executable), str(MODEL), str(CAL), str(MODEL_TOP)],
                       check=True)
    return subprocess.run([tool("vvp"), "-n", str(executable), *plusargs], capture_output=True, text=True)


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


SLOW_SAE = "1.329 1.449 1.567 1.696 1.811 1.933 2.052 2.182 2.333 2.465 2.585 2.705 2.825 2.945 3.065 3.185"


def test_model_top_at_the_slow_corner(tmp_path):
    # f = 4, trim 6: split 1.3 x (2.052 - 1.9) - 0.005 = 0.1926 V, 2.052 + 0.06 ln(0.54 / 0.1926) + 0.45 = 2.5639 ns
    (tmp_path / "slow.params").write_text(params_text(t_wl=1.9, v_leak=0.005, tau=0.06, t_out=0.45, v_half=0.54,
                                                      r=1.3, t_sae=SLOW_SAE))
    result = run_model_top(tmp_path, f"+params={tmp_path / 'slow.params'}", "+access")
    assert result.returncode == 0, result.stdout
    found = figures(result.stdout)
    assert found == {"code_fail": 4, "trim": 6, "cal_error": 0, "model_access_ns": pytest.approx(2.5639, abs=0.0015)}


# t_sae 1.0 + 0.1 c and t_wl 1.45 split c at 0.1 c - 0.45 V; an offset of 0.1 or 0.08 V on column 0 moves the
# failing code to 5 and the trim to 7 (split 0.25 V), leaving column 0 a margin of 0.15 V for a 1 (reads to 5555)
# or 0.17 V for a 0 (reads to AAAA). The slowest read is 1.7 + 0.1 ln(0.5 / margin) + 0.5 ns.
@pytest.mark.parametrize("offset, access", [(0.1, 2.3204), (-0.08, 2.3079)])
def test_model_top_takes_the_slowest_read(tmp_path, offset, access):
    (tmp_path / "terms.params").write_text(params_text(t_wl=1.45, r=1.0, tau=0.1, t_out=0.5, v_half=0.5,
                                                       offsets={0: offset}))
    result = run_model_top(tmp_path, f"+params={tmp_path / 'terms.params'}", "+access")
    assert result.returncode == 0, result.stdout
    found = figures(result.stdout)
    assert found == {"code_fail": 5, "trim": 7, "cal_error": 0, "model_access_ns": pytest.approx(access, abs=0.0015)}


def test_model_top_prints_no_failing_code_after_an_error(tmp_path):
    result = run_model_top(tmp_path, f"+params={ROOT / 'tests' / 'cases' / 'cal_code15_fails.params'}")
    assert result.returncode == 0, result.stdout
    assert figures(result.stdout) == {"trim": 15, "cal_error": 1}


# calibration testbench and reset test

def test_cal_bench_passes(tmp_path):
    failures, lines = logic.cal_bench(tmp_path)
    assert failures == 0, "\n".join(lines)
    assert len(lines) == 2 * len(logic.read_expectations(logic.EXPECT)) + 11


def copy_cases(tmp_path, expect_text):
    for params in (ROOT / "tests" / "cases").glob("cal_*.params"):
        shutil.copy(params, tmp_path)
    (tmp_path / "cal_expect.txt").write_text(expect_text)
    return tmp_path / "cal_expect.txt"


def test_cal_bench_counts_a_wrong_expectation(tmp_path):
    expect = copy_cases(tmp_path, "ss 4 7 0\n")
    failures, lines = logic.cal_bench(tmp_path / "run", expect=expect)
    assert failures == 2
    assert sum("wrong result" in line for line in lines) == 2


def test_cal_bench_fails_on_a_garbled_parameter_file(tmp_path):
    expect = copy_cases(tmp_path, "ss 4 6 0\n")
    (tmp_path / "cal_ss.params").write_text(GOOD.replace("tau 0.05", "tau 0,05"))
    with pytest.raises(SystemExit):
        logic.cal_bench(tmp_path / "run", expect=expect)


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "ss 4 6\n",
    "ss 4 6 0 1\n",
    "ss four 6 0\n",
    "ss 4 6.0 0\n",
    "ss 4 16 0\n",
    "ss 16 6 0\n",
    "ss 4 6 2\n",
    "ss -4 6 0\n",
    "ss 4 6 0\nss 4 6 0\n",
    "Slow 4 6 0\n",
    "unknown_case 4 6 0\n",
])
def test_expectations_refuse_garbled_lines(tmp_path, text):
    expect = copy_cases(tmp_path, text)
    with pytest.raises(SystemExit):
        logic.read_expectations(expect)


def test_expectations_read_in_order(tmp_path):
    expect = copy_cases(tmp_path, "# case code_fail trim error\nss 4 6 0   # slow\n\ncode15_fails 31 15 1\n")
    assert list(logic.read_expectations(expect).items()) == [("ss", (4, 6, 0)), ("code15_fails", (31, 15, 1))]
    with pytest.raises(SystemExit):
        logic.read_expectations(tmp_path / "none.txt")


def test_cal_reset_sees_no_unknown_output(tmp_path):
    assert logic.cal_reset(tmp_path)[0] == 0


def test_cal_reset_sees_a_register_left_out_of_reset(tmp_path):
    # deliberate bug on a copy: the trim register is left out of the reset, so its 4 bits stay unknown
    source = CAL.read_text()
    line = "      trim <= 4'd15;\n      code_fail <= NONE;\n"
    assert source.count(line) == 1
    copy = tmp_path / "daecol_cal.sv"
    copy.write_text(source.replace(line, "      code_fail <= NONE;\n"))
    assert logic.cal_reset(tmp_path / "run", cal=copy)[0] == 4


def test_calibration_logic_synthesises_without_latches(tmp_path):
    result = subprocess.run([tool("yosys"), "-p", f"read_slang {CAL}; synth -top daecol_cal; stat"],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert re.search(r"\$_DFF", result.stdout)
    assert not re.search(r"latch", result.stdout.split("Printing statistics")[-1], re.I)
