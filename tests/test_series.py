# Drawn series resistance tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna import fingers, series  # noqa: E402

CASES = ROOT / "tests" / "cases"
DIE = (CASES / "series_die.spice").read_text()
SCHEMATIC = (CASES / "series_die_schematic.spice").read_text()
ESD = (CASES / "series_esd.json").read_text()
CLAMP = (CASES / "series_clamp.json").read_text()


def resistors(text):
    """Each drawn resistor as (node, inner node) -> ohms."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("rdrawn_"):
            found[(words[1], words[2])] = float(words[3])
    return found


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def run(esd=ESD, clamp=CLAMP, die=DIE):
    specs = [(esd, "esd.json", "xesd"), (clamp, "clamp.json", "xclamp")]
    return series.main_step(die, specs, SCHEMATIC)


def test_each_anode_takes_its_share_of_the_group():
    print("two anodes measured as one group of 0.5 and 4 ohm")
    result = resistors(run())
    assert result[("pad", "pad__x0_0")] == pytest.approx(1.0)
    assert result[("nw", "nw__x0_1")] == pytest.approx(8.0)
    assert result[("pad", "pad__x2_0")] == pytest.approx(1.0)
    assert result[("nw", "nw__x2_1")] == pytest.approx(8.0)


def test_inner_net_of_the_string_and_the_pad_junction():
    print("trigger string through xesd_t1, and the pad junction's return")
    text = run()
    result = resistors(text)
    assert result[("xesd_t1", "xesd_t1__x1_1")] == pytest.approx(40.0)
    assert result[("xesd_t1", "xesd_t1__x3_0")] == pytest.approx(40.0)
    assert result[("vss", "vss__x3_1")] == pytest.approx(7.0)
    assert result[("vss", "vss__x4_0")] == pytest.approx(205.0)
    assert result[("pad", "pad__x4_1")] == pytest.approx(0.5)
    assert device(text, "X4")[1:3] == ["vss__x4_0", "pad__x4_1"]


def test_merged_clamp_takes_both_finger_orientations():
    print("clamp fingers drawn both ways, merged as drain vss and source vdd")
    text = run()
    result = resistors(text)
    # drain on vss: 4 ohm of the first group's source against 6 ohm of the second's drain
    assert result[("vss", "vss__x5_0")] == pytest.approx(2.4)
    assert result[("xclamp_gate", "xclamp_gate__x5_1")] == pytest.approx(5.0)
    assert result[("vdd", "vdd__x5_2")] == pytest.approx(2.0 * 12.0 / 14.0)
    assert result[("vss", "vss__x5_3")] == pytest.approx(0.5)
    assert device(text, "X5")[1:5] == ["vss__x5_0", "xclamp_gate__x5_1", "vdd__x5_2", "vss__x5_3"]


def test_zero_resistance_leaves_the_terminal_alone():
    print("a terminal measured at 0 ohm")
    text = run()
    assert device(text, "X7")[2] == "xclamp_gate"
    assert ("xclamp_gate", "xclamp_gate__x7_1") not in resistors(text)


def test_unrelated_devices_and_elements_are_kept():
    print("M1 and a capacitor outside the blocks")
    text = run()
    assert device(text, "X6") == DIE.splitlines()[8].split()
    assert "C0 pad vss 10f" in text


def test_order_of_the_groups_does_not_matter():
    print("groups of both measurements in reverse order")
    esd = json.loads(ESD)
    esd["groups"].reverse()
    clamp = json.loads(CLAMP)
    clamp["groups"].reverse()
    assert run(json.dumps(esd), json.dumps(clamp)) == run()


def test_a_count_that_differs_from_the_drawing_fails():
    print("three anodes measured, two in the die")
    esd = json.loads(ESD)
    esd["groups"][0]["devices"].append("X12")
    with pytest.raises(series.SeriesError):
        run(json.dumps(esd))


def test_a_junction_whose_net_the_die_lacks_fails():
    print("a junction on an inner net that the die does not carry")
    esd = json.loads(ESD)
    esd["groups"][1]["nets"] = ["nw", "t9"]
    with pytest.raises(series.SeriesError):
        run(json.dumps(esd))


def test_garbled_and_missing_measurements_fail(tmp_path):
    print("a truncated measurement, a negative resistance and a missing file")
    with pytest.raises(series.SeriesError):
        run(ESD[: len(ESD) // 2])
    esd = json.loads(ESD)
    esd["groups"][0]["group_ohms"][1] = -4.0
    with pytest.raises(series.SeriesError):
        run(json.dumps(esd))
    netlist = tmp_path / "die.spice"
    netlist.write_text(DIE)
    code = fingers.main([str(netlist), "--out", str(tmp_path / "out.spice"), "--schematic",
                         str(CASES / "series_die_schematic.spice"),
                         "--series", f"{tmp_path / 'absent.json'}:xesd"])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()
