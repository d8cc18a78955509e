# Charged-device pulse rating tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from lna import cdm  # noqa: E402

LOG = (CASES / "cdm_pulses.log").read_text()
RUNS = [("pos", 0.02), ("pos", 0.2), ("pos", 0.5)]
WIDTH = 1e-9


def test_grid_spans_the_range_in_equal_ratios():
    print("checking the 14-point grid from 20 mA to 8 A")
    levels = cdm.grid(0.02, 8.0, 14)
    assert len(levels) == 14
    assert levels[0] == pytest.approx(0.02)
    assert levels[-1] == pytest.approx(8.0)
    ratios = [b / a for a, b in zip(levels, levels[1:])]
    assert ratios == pytest.approx([400 ** (1 / 13)] * 13)


def test_grid_refuses_a_reversed_range():
    print("a grid from 8 A down to 20 mA must fail")
    with pytest.raises(cdm.PulseError):
        cdm.grid(8.0, 0.02, 14)


def test_midpoint_is_geometric():
    print("the midpoint of 0.1 and 0.4 A is 0.2 A")
    assert cdm.midpoint(0.1, 0.4) == pytest.approx(0.2)


def test_known_crossing():
    print("the crossing lies between 0.2 and 0.3 A")
    points = [(0.1, 2.0, 2.5), (0.2, 3.9, 4.8), (0.3, 4.2, 5.3), (0.4, 6.0, 7.0)]
    below, above = cdm.bracket(points)
    assert below == (0.2, 3.9, 4.8)
    assert above == (0.3, 4.2, 5.3)


def test_either_peak_fails_a_level():
    print("the gate alone, then the pad alone, above 5 V")
    gate_high = [(0.1, 2.0, 2.5), (0.2, 4.0, 5.1)]
    pad_high = [(0.1, 2.0, 2.5), (0.2, 5.1, 4.0)]
    assert cdm.bracket(gate_high) == ((0.1, 2.0, 2.5), (0.2, 4.0, 5.1))
    assert cdm.bracket(pad_high) == ((0.1, 2.0, 2.5), (0.2, 5.1, 4.0))


def test_order_of_the_points_does_not_matter():
    print("the same points given in falling level")
    points = [(0.4, 6.0, 7.0), (0.3, 4.2, 5.3), (0.2, 3.9, 4.8), (0.1, 2.0, 2.5)]
    assert cdm.bracket(points) == ((0.2, 3.9, 4.8), (0.3, 4.2, 5.3))


def test_a_pass_above_the_first_failure_is_not_counted():
    print("a level that passes again above a failure")
    points = [(0.1, 2.0, 2.5), (0.2, 4.0, 5.5), (0.3, 4.5, 4.9)]
    assert cdm.bracket(points) == ((0.1, 2.0, 2.5), (0.2, 4.0, 5.5))


def test_bounds_at_both_ends():
    print("every level failing, then every level passing")
    failing = [(0.02, 5.5, 6.0), (0.05, 7.0, 8.0)]
    passing = [(0.02, 1.0, 1.0), (8.0, 4.0, 4.5)]
    assert cdm.bracket(failing) == (None, (0.02, 5.5, 6.0))
    assert cdm.bracket(passing) == ((8.0, 4.0, 4.5), None)


def test_garbled_points_fail():
    print("empty, repeated, negative and nan points must fail")
    with pytest.raises(cdm.PulseError):
        cdm.bracket([])
    with pytest.raises(cdm.PulseError):
        cdm.bracket([(0.1, 1.0, 1.0), (0.1, 2.0, 2.0)])
    with pytest.raises(cdm.PulseError):
        cdm.bracket([(0.1, -1.0, 1.0)])
    with pytest.raises(cdm.PulseError):
        cdm.bracket([(0.1, 1.0, math.nan)])


def test_reads_the_case_log():
    print("reading three pulses from the case log")
    results = cdm.read_pulses(LOG, RUNS, WIDTH)
    assert results[("pos", 0.2)] == (0.2, 3.695, 4.294)
    assert results[("pos", 0.5)] == (0.5, 5.844, 6.675)


def test_a_missing_pulse_fails():
    print("a run that printed nothing must fail")
    with pytest.raises(cdm.PulseError, match="printed no peaks"):
        cdm.read_pulses(LOG, RUNS + [("neg", 0.02)], WIDTH)


def test_a_short_run_fails():
    print("a run that stopped before the pulse's end must fail")
    short = LOG.replace("gate 6.675000e+00 end 3.225000e-09", "gate 6.675000e+00 end 1.5e-09")
    with pytest.raises(cdm.PulseError, match="stopped"):
        cdm.read_pulses(short, RUNS, WIDTH)


def test_a_stale_peak_fails():
    print("a peak left at its reset value of -1 must fail")
    stale = LOG.replace("pad 3.695000e+00", "pad -1")
    with pytest.raises(cdm.PulseError):
        cdm.read_pulses(stale, RUNS, WIDTH)


def test_a_repeated_or_garbled_line_fails():
    print("a pulse printed twice, then a peak that is not a number")
    repeated = LOG + "pulse pos 0.2 pad 3.7 gate 4.3 end 3.225e-09\n"
    with pytest.raises(cdm.PulseError, match="twice"):
        cdm.read_pulses(repeated, RUNS, WIDTH)
    garbled = LOG.replace("gate 4.294000e+00", "gate 4.29x")
    with pytest.raises(cdm.PulseError):
        cdm.read_pulses(garbled, RUNS, WIDTH)


def test_report_marks_bounds():
    print("a rated point, a low bound and a high bound")
    lines = cdm.report({
        "pos": ((0.25, 4.0, 5.0), 0, [(0.25, 4.0, 5.0), (0.3, 4.2, 5.3)]),
        "neg": ((0.02, 5.5, 6.0), "low", [(0.02, 5.5, 6.0)]),
    })
    assert "current_pos_a = 0.25" in lines
    assert "current_pos_bound = 0" in lines
    assert "gate_peak_pos_v = 5" in lines
    assert "current_neg_a = 0.02" in lines
    assert "current_neg_bound = 1" in lines
    assert "pad_peak_neg_v = 5.5" in lines
    lines = cdm.report({"pos": ((8.0, 4.0, 4.5), "high", [(8.0, 4.0, 4.5)])})
    assert "current_pos_bound = 1" in lines
