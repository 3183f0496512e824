"""The replica bench's figures from synthetic waveforms with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro as m  # noqa: E402
import model  # noqa: E402
import post  # noqa: E402
from test_model64 import (CELL_RISE, CELL_START, LINE, Q_DELAY, SHARE, TRIP, VDD, WORDLINE, macro64,  # noqa: E402,F401
                          rate, replica_waves)


def with_precharge(waves):
    """PCH_B high (precharge off) from 0.2 to 3.6 ns after every edge, the wordlines and SAE inside that."""
    times = waves["xdut.sae"][0]
    timing = m.Timing()
    values = []
    for t in times:
        local = (t * 1e9 - timing.first_edge_ns) % timing.period_ns
        values.append(VDD if 0.2 <= local <= 3.6 and t * 1e9 >= timing.first_edge_ns else 0.0)
    return waves | {"xdut.pch_b": (times, values), "xdut.wr": (times, [0.0] * len(times))}


def test_figures_of_a_known_macro(macro64):
    figures, splits = post.replica_figures(with_precharge(replica_waves()), VDD, SHARE)
    sense = TRIP + LINE[m.FIXED_CODE]
    decision = sense - (0.5 - SHARE) * 0.1
    assert figures["correct_bits"] == 96 and figures["fixed_bits"] == 64 and figures["code15_reads_right"] == 1
    assert figures["trip_ps"] == pytest.approx((TRIP - WORDLINE) * 1e3, abs=1)
    assert figures["sae_after_wl_ps"] == pytest.approx((decision - WORDLINE) * 1e3, abs=1)
    assert figures["access_ns"] == pytest.approx(sense + Q_DELAY, abs=0.002)
    weakest = model.foot(decision, rate(0, 0, 0), CELL_START, CELL_RISE)
    assert figures["split_mv"] == pytest.approx(weakest * 1e3, abs=1)
    # four fixed-code reads of 16 columns, each half-cell once
    assert len(splits) == 1 + 64 and splits[0] == "word column data split_mv"
    assert len({tuple(line.split()[:3]) for line in splits[1:]}) == 64


@pytest.mark.parametrize("slow", [{(1, 3): 0.08, (5, 9): 0.04}, {(1, 3): 0.04, (5, 9): 0.08}], ids=["read1", "read5"])
def test_access_is_the_latest_q_bit_of_any_read(macro64, slow):
    figures, _ = post.replica_figures(with_precharge(replica_waves(slow)), VDD, SHARE)
    assert figures["access_ns"] == pytest.approx(TRIP + LINE[m.FIXED_CODE] + Q_DELAY + 0.08, abs=0.002)


def test_a_code15_read_that_overruns_leaves_the_other_figures(macro64):
    waves = with_precharge(replica_waves())
    times, values = waves["q0"]
    timing = m.Timing()
    # Q0 stays put in the read after the code-15 read
    last = timing.rise(7) * 1e-9
    held = [value if t < last else values[times.index(min(times, key=lambda x: abs(x - last)))] for t, value in zip(times, values)]
    waves["q0"] = (times, held)
    figures, _ = post.replica_figures(waves, VDD, SHARE)
    assert figures["code15_reads_right"] == 0 and figures["correct_bits"] == 95 and figures["fixed_bits"] == 64
    assert figures["access_ns"] == pytest.approx(TRIP + LINE[m.FIXED_CODE] + Q_DELAY, abs=0.002)


def test_a_read_without_a_trip_fails(macro64):
    waves = with_precharge(replica_waves())
    times = waves["xdut.rtrip"][0]
    waves["xdut.rtrip"] = (times, [0.0] * len(times))
    with pytest.raises(ValueError):
        post.replica_figures(waves, VDD, SHARE)
