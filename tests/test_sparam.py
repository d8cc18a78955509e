# S11 and Rollett K tests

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
from lna import sparam, waveform  # noqa: E402

BAND = (2.40e9, 2.48e9)
SPAN = (0.1e9, 20e9)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def constant(frequency, s11, s21, s12, s22):
    return [np.full(frequency.shape, value, dtype=complex) for value in (s11, s21, s12, s22)]


def tee_network(frequency, r1=20.0, c=1e-12, r2=30.0, z0=50.0):
    """S-parameters of R1, shunt C, R2 from the product of their ABCD matrices."""
    y = 2j * np.pi * frequency * c
    a = 1 + r1 * y
    b = r1 + r2 + r1 * r2 * y
    cc = y
    d = 1 + r2 * y
    denominator = a + b / z0 + cc * z0 + d
    return ((a + b / z0 - cc * z0 - d) / denominator, 2 / denominator,
            2 * (a * d - b * cc) / denominator, (-a + b / z0 - cc * z0 + d) / denominator)


# Known two-ports

def test_matched_attenuator_with_reflection():
    frequency = make_cases.frequency_grid()
    result = sparam.measure(frequency, *constant(frequency, 0.1, 0.5, 0.5, 0.1), BAND, SPAN)
    assert result.s11_max_db == pytest.approx(-20.0, abs=1e-9)
    assert result.k_min == pytest.approx((1 - 0.01 - 0.01 + 0.24**2) / 0.5, rel=1e-12)
    assert result.delta_max == pytest.approx(0.24, rel=1e-12)


def test_amplifier_with_feedback():
    frequency = make_cases.frequency_grid()
    result = sparam.measure(frequency, *constant(frequency, 0.0, 10.0, 0.01, 0.0), BAND, SPAN)
    assert result.k_min == pytest.approx(5.05, rel=1e-12)


def test_unstable_two_port_keeps_its_sign():
    frequency = make_cases.frequency_grid()
    result = sparam.measure(frequency, *constant(frequency, 0.9, 2.0, 0.3, 0.9), BAND, SPAN)
    assert result.k_min == pytest.approx((1 - 0.81 - 0.81 + 0.21**2) / 1.2, rel=1e-12)
    assert result.k_min < 0


def test_series_resistor_sits_on_the_boundary():
    frequency = make_cases.frequency_grid()
    result = sparam.measure(frequency, *constant(frequency, 1 / 3, 2 / 3, 2 / 3, 1 / 3), BAND, SPAN)
    assert result.k_min == pytest.approx(1.0, rel=1e-12)
    assert result.s11_max_db == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


# Worst S11 and least K at either end

@pytest.mark.parametrize("s11_rises", [True, False])
@pytest.mark.parametrize("s12_rises", [True, False])
def test_worst_at_either_end(s11_rises, s12_rises):
    frequency = make_cases.frequency_grid()
    s11_profile = (0.1, 0.5) if s11_rises else (0.5, 0.1)
    s12_profile = (0.01, 0.04) if s12_rises else (0.04, 0.01)
    matrix = make_cases.amplifier(frequency, *s11_profile, *s12_profile)
    result = sparam.measure(frequency, *matrix, BAND, SPAN)

    # Check S11 at the band edge where it is worst, not just outside the band
    edge = BAND[1] if s11_rises else BAND[0]
    other = BAND[0] if s11_rises else BAND[1]
    worst = 20 * np.log10(make_cases.reflection(edge, *s11_profile))
    assert result.s11_max_db == pytest.approx(worst, abs=1e-9)
    assert result.s11_max_hz == pytest.approx(edge)
    assert result.s11_max_db > 20 * np.log10(make_cases.reflection(other, *s11_profile)) + 0.01
    assert result.band_points == 9

    # Check K at the span end where it is least
    at = {f: make_cases.amplifier_k(*(s[np.isclose(frequency, f)][0] for s in matrix[:3])) for f in SPAN}
    least = SPAN[1] if s12_rises else SPAN[0]
    assert result.k_min == pytest.approx(at[least], rel=1e-12)
    assert result.k_min_hz == pytest.approx(least)
    assert result.k_min < min(at.values()) + 1e-12 < max(at.values()) - 0.5


def test_points_outside_span_are_ignored():
    frequency = make_cases.frequency_grid()
    s11, s21, s12, s22 = constant(frequency, 0.1, 0.5, 0.5, 0.1)
    s12[frequency < 1e9] = 0.9
    result = sparam.measure(frequency, s11, s21, s12, s22, BAND, (1e9, 20e9))
    assert result.k_min == pytest.approx((1 - 0.01 - 0.01 + 0.24**2) / 0.5, rel=1e-12)


def test_three_points_in_band_with_edges():
    frequency = np.array([1e9, 2.40e9, 2.44e9, 2.48e9, 20e9])
    s11 = np.array([0.9, 0.2, 0.1, 0.3, 0.9], dtype=complex)
    result = sparam.measure(frequency, s11, *constant(frequency, 0.0, 0.5, 0.5, 0.1)[1:], BAND, (1e9, 20e9))
    assert result.band_points == 3
    assert result.s11_max_db == pytest.approx(20 * np.log10(0.3), abs=1e-9)


# Refused inputs

def test_too_few_band_points():
    frequency = np.array([1e9, 2.40e9, 2.48e9, 20e9])
    with pytest.raises(sparam.MeasureError, match="2 points from 2.4e\\+09 to 2.48e\\+09 Hz, at least 3 needed"):
        sparam.measure(frequency, *constant(frequency, 0.1, 0.5, 0.5, 0.1), BAND, (1e9, 20e9))


def test_span_not_covered():
    frequency = make_cases.frequency_grid()
    with pytest.raises(sparam.MeasureError, match="the span needs 1e\\+08 to 3e\\+10 Hz"):
        sparam.measure(frequency, *constant(frequency, 0.1, 0.5, 0.5, 0.1), BAND, (0.1e9, 30e9))


def test_nan_refused():
    frequency = make_cases.frequency_grid()
    matrix = constant(frequency, 0.1, 0.5, 0.5, 0.1)
    matrix[1][50] = np.nan
    with pytest.raises(sparam.MeasureError, match="s_2_1 holds NaN"):
        sparam.measure(frequency, *matrix, BAND, SPAN)


def test_zero_transmission_refused():
    frequency = make_cases.frequency_grid()
    with pytest.raises(sparam.MeasureError, match="K is undefined"):
        sparam.measure(frequency, *constant(frequency, 0.1, 0.5, 0.0, 0.1), BAND, SPAN)


# Command line

@pytest.mark.parametrize("name, s11_db, k_min", [
    ("sparam_rising.txt", -16.604, 1.1375),
    ("sparam_falling.txt", -7.754, 1.3143),
])
def test_committed_cases(capsys, name, s11_db, k_min):
    assert sparam.main([str(CASES / name)]) == 0
    result = figures(capsys.readouterr().out)
    assert set(result) == {"s11_max_db", "k_min"}
    assert result["s11_max_db"] == pytest.approx(s11_db, abs=0.002)
    assert result["k_min"] == pytest.approx(k_min, abs=2e-4)


def test_missing_vector(tmp_path, capsys):
    frequency = make_cases.frequency_grid()
    s11, s21, s12, _ = constant(frequency, 0.1, 0.5, 0.5, 0.1)
    path = tmp_path / "three.txt"
    make_cases.write_wrdata(path, [("frequency", frequency), ("s_1_1", s11), ("s_2_1", s21), ("s_1_2", s12)])
    assert sparam.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "three.txt: no vector 's_2_2'" in captured.err
    assert "k_min" not in captured.out


def test_real_columns_refused(tmp_path, capsys):
    frequency = make_cases.frequency_grid()
    path = tmp_path / "magnitudes.txt"
    make_cases.write_wrdata(path, [("frequency", frequency)] + [(name, np.full(frequency.shape, 0.3))
                                                                for name in sparam.NAMES])
    assert sparam.main([str(path)]) == 1
    assert "must be complex" in capsys.readouterr().err


def test_garbled_line(tmp_path, capsys):
    lines = (CASES / "sparam_rising.txt").read_text().splitlines()
    lines[40] = lines[40][:60]
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(lines) + "\n")
    assert sparam.main([str(path)]) == 1
    assert "cut.txt:41: 4 columns where the header has 9" in capsys.readouterr().err


def test_missing_file_from_the_command_line(tmp_path):
    completed = subprocess.run([sys.executable, "-m", "lna.sparam", str(tmp_path / "absent.txt")],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "absent.txt: no such file" in completed.stderr
    assert "s11_max_db" not in completed.stdout


def test_touchstone(tmp_path, capsys):
    import skrf

    target = tmp_path / "rising.s2p"
    assert sparam.main([str(CASES / "sparam_rising.txt"), "--touchstone", str(target)]) == 0
    network = skrf.Network(str(target))
    data = make_cases.frequency_grid()
    matrix = make_cases.amplifier(data, *make_cases.SPARAM_CASES["sparam_rising.txt"])
    np.testing.assert_allclose(network.f, data)
    np.testing.assert_allclose(network.s[:, 0, 0], matrix[0], rtol=1e-8)
    np.testing.assert_allclose(network.s[:, 0, 1], matrix[2], rtol=1e-8)
    np.testing.assert_allclose(network.s[:, 1, 0], matrix[1], rtol=1e-8)


# ngspice end to end

def test_ngspice_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the deck cannot be run"
    subprocess.run([ngspice, "-b", str(CASES / "sparam_tee.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    completed = subprocess.run([sys.executable, "-m", "lna.sparam", str(tmp_path / "sparam.txt")],
                               cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr

    # Compare the file with the tee's own S-parameters
    data = waveform.read(tmp_path / "sparam.txt", required=("frequency",) + sparam.NAMES)
    frequency = data["frequency"]
    np.testing.assert_allclose(frequency, np.linspace(0.1e9, 20e9, 1991), rtol=1e-9)
    expected = tee_network(frequency)
    for name, values in zip(sparam.NAMES, expected):
        np.testing.assert_allclose(data[name], values, rtol=1e-7, atol=1e-9)

    # Compare the figures with the tee's worst S11 and least K
    s11, s21, s12, s22 = expected
    in_band = (frequency > 2.3999e9) & (frequency < 2.4801e9)
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    result = figures(completed.stdout)
    assert result["s11_max_db"] == pytest.approx(np.max(20 * np.log10(np.abs(s11[in_band]))), abs=0.002)
    assert result["k_min"] == pytest.approx(np.min(k), abs=2e-4)
