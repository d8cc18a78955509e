# Finger merge tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna import fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers_extracted.spice").read_text()


def instances(text):
    found = {}
    for line in text.splitlines():
        parsed = fingers.parse_instance(line)
        if parsed:
            found[parsed[0]] = parsed
    return found


def test_three_fingers_become_one():
    print("merging the three fingers of x to s")
    text, count, groups = fingers.merge(CASE)
    assert (count, groups) == (6, 4)
    merged = instances(text)
    name, terminals, model, parameters = merged["X0"]
    assert terminals == ["x", "g", "s", "vss"]
    assert parameters["w"] == pytest.approx(6.0)
    assert parameters["nf"] == 3
    # X1 is drawn the other way round, so its source area counts as drain area
    assert parameters["ad"] == pytest.approx(0.5 + 0.5 + 0.5)
    assert parameters["as"] == pytest.approx(0.25 + 0.25 + 1500.0)
    assert parameters["pd"] == pytest.approx(3 + 3 + 3)
    assert "X1" not in merged and "X2" not in merged


def test_other_gates_and_lengths_stay_apart():
    print("a finger on another gate and one of another length")
    merged = instances(fingers.merge(CASE)[0])
    assert merged["X3"][1] == ["d", "g", "x", "vss"] and merged["X3"][3]["nf"] == 1
    assert merged["X4"][1][1] == "vss"
    assert merged["X5"][3]["l"] == pytest.approx(0.5)


def test_order_of_fingers_does_not_matter():
    print("the same fingers in reverse order")
    lines = CASE.splitlines()
    reordered = "\n".join(lines[:2] + lines[2:8][::-1] + lines[8:])
    merged = instances(fingers.merge(reordered)[0])
    widths = sorted(parameters["w"] for _, _, _, parameters in merged.values())
    assert widths == pytest.approx([2.0, 3.0, 3.0, 6.0])


def test_other_lines_are_kept():
    print("capacitor and MIM lines pass through")
    text = fingers.merge(CASE)[0]
    assert "Cw0 d g 1.5e-15" in text
    assert "X6 d vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert text.rstrip().endswith(".ends pair")


def test_suffixes():
    print("SPICE scale suffixes")
    assert fingers.number("2.72258k") == pytest.approx(2722.58)
    assert fingers.number("1meg") == pytest.approx(1e6)
    assert fingers.number("3u") == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        fingers.number("1.2.3")


def test_garbled_parameter_fails():
    print("a parameter that is not a number")
    garbled = CASE.replace("w=3 l=0.15\nX4", "w=three l=0.15\nX4")
    with pytest.raises(fingers.FingerError, match="not a number"):
        fingers.merge(garbled)


def test_missing_width_fails():
    print("a finger without w")
    with pytest.raises(fingers.FingerError, match="without w"):
        fingers.merge(CASE.replace("ps=3 w=2 l=0.5", "ps=3 l=0.5"))


def test_truncated_file_fails(tmp_path):
    print("a netlist cut off before .ends")
    path = tmp_path / "cut.spice"
    path.write_text(CASE.split(".ends")[0])
    assert fingers.main([str(path), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
