# Input 1 dB compression tests

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
from lna import p1db  # noqa: E402

ARGS = ["--f0", "2.44e9", "--cycles", "20", "--steps", "7", "--step-db", "2"]


def run(path, *extra, start=make_cases.START):
    return p1db.main([str(path), *ARGS, f"--start={start!r}", *extra])


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def steps_logged(text):
    return [(float(pin), float(gain)) for pin, gain in re.findall(r"^step \d pin (\S+) dBm gain (\S+) dB", text, re.MULTILINE)]


def interpolated_p1db(a1, a3, pin_first):
    """Exact cubic gains at the seven steps, referred to the first and interpolated as the bench does."""
    pins = pin_first + 2.0 * np.arange(7)
    drops = [make_cases.cubic_gain_db(a1, a3, pins[0]) - make_cases.cubic_gain_db(a1, a3, pin) for pin in pins]
    for k in range(6):
        if drops[k + 1] >= 1.0:
            return pins[k] + 2.0 * (1.0 - drops[k]) / (drops[k + 1] - drops[k])
    raise AssertionError("case does not compress by 1 dB within the steps")


# Fundamental

def test_fundamental_rejects_offset_and_harmonics():
    rng = np.random.default_rng(3)
    f0 = 2.44e9
    time = np.cumsum(rng.uniform(0.6, 1.4, 4000)) / (f0 * 64)
    values = 0.7 + 0.25 * np.cos(2 * math.pi * f0 * time + 1.1) + 0.08 * np.sin(6 * math.pi * f0 * time)
    amplitude = p1db.fundamental(time, values, f0, 10 / f0, 50 / f0)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_fundamental_needs_whole_cycles():
    time = np.linspace(0, 30 / 2.44e9, 3000)
    with pytest.raises(p1db.MeasureError, match="not a whole number of cycles"):
        p1db.fundamental(time, np.sin(2 * math.pi * 2.44e9 * time), 2.44e9, 0.0, 10.5 / 2.44e9)


def test_fundamental_needs_coverage():
    time = np.linspace(0, 30 / 2.44e9, 3000)
    with pytest.raises(p1db.MeasureError, match="transient covers"):
        p1db.fundamental(time, np.sin(2 * math.pi * 2.44e9 * time), 2.44e9, 25 / 2.44e9, 35 / 2.44e9)


def test_fundamental_refuses_coarse_grid():
    time = np.linspace(0, 30 / 2.44e9, 200)
    with pytest.raises(p1db.MeasureError, match="coarser than 0.1 of a cycle"):
        p1db.fundamental(time, np.sin(2 * math.pi * 2.44e9 * time), 2.44e9, 0.0, 10 / 2.44e9)


# Known cubic stages

def test_committed_cubic(capsys):
    assert run(CASES / "p1db_cubic.txt") == 0
    text = capsys.readouterr().out
    result = figures(text)
    assert set(result) == {"gain_small_db", "p1db_in_dbm"}

    # Check each step's power and gain against the exact cubic
    a3 = make_cases.cubic_a3(10.0, -16.0)
    for k, (pin, gain) in enumerate(steps_logged(text)):
        assert pin == pytest.approx(-26.0 + 2 * k, abs=0.1)
        assert gain == pytest.approx(make_cases.cubic_gain_db(10.0, a3, -26.0 + 2 * k), abs=0.02)
    assert len(steps_logged(text)) == 7

    # Compare with the interpolated and the exact compression points
    assert result["gain_small_db"] == pytest.approx(make_cases.cubic_gain_db(10.0, a3, -26.0), abs=0.02)
    assert result["p1db_in_dbm"] == pytest.approx(interpolated_p1db(10.0, a3, -26.0), abs=0.1)
    assert result["p1db_in_dbm"] == pytest.approx(-16.0, abs=0.4)


@pytest.mark.parametrize("a1, p1db_exact, pin_first", [
    (10.0, -16.0, -26.0),
    (-10.0, -16.0, -26.0),
    (5.0, -21.0, -28.0),
    (-20.0, -13.5, -24.0),
])
def test_cubic_cases(tmp_path, capsys, a1, p1db_exact, pin_first):
    a3 = make_cases.cubic_a3(a1, p1db_exact)
    path = tmp_path / "cubic.txt"
    make_cases.cubic_transient(path, a1, a3, pin_first, seed=7)
    assert run(path) == 0
    result = figures(capsys.readouterr().out)
    assert result["gain_small_db"] == pytest.approx(make_cases.cubic_gain_db(a1, a3, pin_first), abs=0.02)
    assert result["p1db_in_dbm"] == pytest.approx(interpolated_p1db(a1, a3, pin_first), abs=0.1)


def test_source_resistance(capsys):
    assert run(CASES / "p1db_cubic.txt", "--rs", "75") == 0
    text = capsys.readouterr().out
    assert steps_logged(text)[0][0] == pytest.approx(-26.0 + 10 * math.log10(50 / 75), abs=0.1)


# Undecided and wrong decks

def test_no_compression_is_undecided(tmp_path, capsys):
    path = tmp_path / "expanding.txt"
    make_cases.cubic_transient(path, 10.0, -make_cases.cubic_a3(10.0, -16.0), -26.0)
    assert run(path) == 1
    captured = capsys.readouterr()
    assert "undecided" in captured.err
    assert "step 7, -14.0" in captured.err
    assert "p1db_in_dbm" not in captured.out


def test_gentle_compression_is_undecided(tmp_path, capsys):
    path = tmp_path / "gentle.txt"
    make_cases.cubic_transient(path, 10.0, make_cases.cubic_a3(10.0, -10.0), -26.0)
    assert run(path) == 1
    captured = capsys.readouterr()
    assert re.search(r"gain falls only 0\.\d+ dB by the last step \(step 7, -14\.0\d dBm\)", captured.err)
    assert "p1db_in_dbm" not in captured.out


def test_wrong_step_size(tmp_path, capsys):
    path = tmp_path / "three_db.txt"
    make_cases.cubic_transient(path, 10.0, make_cases.cubic_a3(10.0, -16.0), -26.0, step_db=3.0)
    assert run(path) == 1
    assert re.search(r"steps 1 and 2 are 2\.9\d\d dB apart, expected 2 dB", capsys.readouterr().err)


def test_start_one_step_late(capsys):
    late = make_cases.START + 20 / make_cases.F0
    assert run(CASES / "p1db_cubic.txt", start=late) == 1
    assert "transient covers" in capsys.readouterr().err


def test_start_one_step_early(tmp_path, capsys):
    late = make_cases.START + 20 / make_cases.F0
    path = tmp_path / "late.txt"
    make_cases.cubic_transient(path, 10.0, make_cases.cubic_a3(10.0, -16.0), -26.0, start=late)
    assert run(path, start=make_cases.START) == 1
    assert "step 1: no signal" in capsys.readouterr().err


def test_six_steps_of_seven(tmp_path, capsys):
    path = tmp_path / "six.txt"
    make_cases.cubic_transient(path, 10.0, make_cases.cubic_a3(10.0, -16.0), -26.0, steps=6)
    assert run(path) == 1
    assert "transient covers" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    lines = (CASES / "p1db_cubic.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "e-x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    assert run(path) == 1
    assert re.search(r"garbled\.txt:101: '\S+' is not a number", capsys.readouterr().err)


def test_missing_output_vector(capsys):
    assert run(CASES / "p1db_cubic.txt", "--output", "v(out)") == 1
    assert "no vector 'v(out)'" in capsys.readouterr().err


def test_missing_file_from_the_command_line(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "lna.p1db", str(tmp_path / "absent.txt"), *ARGS,
                                "--start", "1e-9"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "absent.txt: no such file" in completed.stderr
    assert "p1db_in_dbm" not in completed.stdout


# ngspice end to end

def test_ngspice_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the deck cannot be run"
    subprocess.run([ngspice, "-b", str(CASES / "p1db_cubic.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    completed = subprocess.run([sys.executable, "-m", "lna.p1db", str(tmp_path / "p1db.txt"), *ARGS,
                                "--start", "2e-9"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    a3 = 577.25
    assert result["gain_small_db"] == pytest.approx(make_cases.cubic_gain_db(10.0, a3, -26.0), abs=0.01)
    assert result["p1db_in_dbm"] == pytest.approx(interpolated_p1db(10.0, a3, -26.0), abs=0.05)
