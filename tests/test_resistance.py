# Wiring resistance tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna import resistance  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELL = (CASES / "resistance_cell.spice").read_text()


def groups_by_devices(result):
    return {tuple(group["devices"]): group for group in result["groups"]}


def reorder(text, names):
    """The netlist with the device lines of the given names written in reverse order."""
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0] in names]
    picked = [lines[index] for index in places][::-1]
    for index, line in zip(places, picked):
        lines[index] = line
    return "\n".join(lines) + "\n"


def swap_values(text, first, second):
    """The netlist with the values of two resistor lines exchanged."""
    lines = text.splitlines()
    at = {line.split()[0]: index for index, line in enumerate(lines) if line.startswith("Rw")}
    a, b = lines[at[first]].split(), lines[at[second]].split()
    a[3], b[3] = b[3], a[3]
    lines[at[first]], lines[at[second]] = " ".join(a), " ".join(b)
    return "\n".join(lines) + "\n"


def test_ladder_to_the_port():
    print("series-parallel ladder from pad to two anodes")
    groups = groups_by_devices(resistance.measure(CELL))
    diodes = groups[("X0", "X1")]
    assert diodes["nets"] == ["pad", "mid"]
    assert diodes["params"] == {"perim": 4.0, "area": 1.0}
    assert diodes["device_ohms"]["X0"][0] == pytest.approx(1 + 2 / 2)
    assert diodes["device_ohms"]["X1"][0] == pytest.approx(1 + 6)
    assert diodes["group_ohms"][0] == pytest.approx(1 + 1 * 6 / 7)


def test_star_on_an_internal_net():
    print("star of 1, 2 and 3 ohm on an internal net, each arm against the others shorted, halved")
    groups = groups_by_devices(resistance.measure(CELL))
    diodes = groups[("X0", "X1")]
    assert diodes["device_ohms"]["X0"][1] == pytest.approx((1 + 2 * 3 / 5) / 2)
    assert diodes["device_ohms"]["X1"][1] == pytest.approx((2 + 1 * 3 / 4) / 2)
    assert diodes["group_ohms"][1] == pytest.approx((3 + 1 * 2 / 3) / 2)
    single = groups[("X2",)]
    assert single["nets"] == ["mid", "vss"]
    assert single["device_ohms"]["X2"][0] == pytest.approx((3 + 1 * 2 / 3) / 2)


def test_megohm_well_path():
    print("two 4 megohm well paths in parallel")
    single = groups_by_devices(resistance.measure(CELL))[("X2",)]
    assert single["group_ohms"][1] == pytest.approx(2e6)


def test_transistor_drawn_either_way_joins_its_group():
    print("a finger with drain and source swapped is aligned to the first finger")
    fets = groups_by_devices(resistance.measure(CELL))[("X3", "X4")]
    assert fets["nets"] == ["pad", "g", "vss", "vss"]
    assert fets["params"] == {"w": 1.0, "l": 0.15}
    assert fets["device_ohms"]["X3"] == pytest.approx([10, 5, 2, 1])
    assert fets["device_ohms"]["X4"] == pytest.approx([30, 15, 8, 2])
    assert fets["group_ohms"] == pytest.approx([7.5, 3.75, 1.6, 1.0])


@pytest.mark.parametrize("names", [("X0", "X1"), ("X3", "X4"), ("X0", "X1", "X2", "X3", "X4")])
def test_line_order_does_not_matter(names):
    print(f"devices {' '.join(names)} in reverse order")
    assert resistance.measure(reorder(CELL, names)) == resistance.measure(CELL)


@pytest.mark.parametrize("first,second,position", [("Rw9", "Rw10", 0), ("Rw11", "Rw12", 1), ("Rw13", "Rw14", 2)])
def test_values_follow_their_device(first, second, position):
    print(f"resistors {first} and {second} exchanged")
    before = resistance.measure(CELL)
    after = resistance.measure(swap_values(CELL, first, second))
    old = groups_by_devices(before)[("X3", "X4")]["device_ohms"]
    new = groups_by_devices(after)[("X3", "X4")]["device_ohms"]
    assert new["X3"][position] == pytest.approx(old["X4"][position])
    assert new["X4"][position] == pytest.approx(old["X3"][position])
    assert new["X3"][position] != pytest.approx(new["X4"][position])


@pytest.mark.parametrize("old,new,message", [
    ("Rw3 pad__n1 pad__t1 6", "Rw3 pad__n1 pad__t1 -6", "not positive"),
    ("Rw3 pad__n1 pad__t1 6", "Rw3 pad__n1 pad__t1 0", "not positive"),
    ("Rw3 pad__n1 pad__t1 6", "Rw3 pad__n1 pad__t1 6x", "not a number"),
    ("Rw3 pad__n1 pad__t1 6", "Rw3 pad__n1 pad__t1", "two nodes"),
    ("Rw3 pad__n1 pad__t1 6", "", "reached by no resistor"),
    ("Rw6 mid__t2 mid__c 3", "", "reached by no resistor"),
    ("Rw3 pad__n1 pad__t1 6", "Rw3 pad__n1 vss__t1 6", "between two nets"),
    ("X2 mid__t2", "X2 mid__t2 area=2", "parameter among"),
    ("Cw0 pad__n1 vss 1.5e-15", "Cw0 pad__n1 vss", "not a device"),
    (".ends cell", "", "no .ends"),
    (".subckt cell pad g vss", "", "no subcircuit"),
])
def test_damaged_netlist_fails(old, new, message):
    print(f"damaged line: {new or 'removed'}")
    assert old in CELL
    with pytest.raises(resistance.ResistanceError, match=message):
        resistance.measure(CELL.replace(old, new))


def test_command_line(tmp_path, capsys):
    print("command line on the good, garbled and missing netlists")
    out = tmp_path / "cell.json"
    assert resistance.main([str(CASES / "resistance_cell.spice"), "--out", str(out)]) == 0
    written = json.loads(out.read_text())
    assert written["cell"] == "cell" and written["ports"] == ["pad", "g", "vss"]
    assert len(written["groups"]) == 3 and "nfet_01v8 x2" in capsys.readouterr().out
    assert resistance.main([str(CASES / "resistance_garbled.spice"), "--out", str(tmp_path / "bad.json")]) == 1
    assert resistance.main([str(tmp_path / "missing.spice"), "--out", str(tmp_path / "none.json")]) == 1
    assert not (tmp_path / "bad.json").exists() and not (tmp_path / "none.json").exists()
