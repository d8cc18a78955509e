# Whole-circuit gain and wake-up tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_cases  # noqa: E402
from lna import function  # noqa: E402
from lna.p1db import MeasureError  # noqa: E402

F0 = 2.44e9
ENABLE = 100e-9
STOP = 400e-9
TONE = 6.325e-3


def record(gain, envelope, stop=STOP, points_per_cycle=32):
    """Source, mixer input and enable around a tone that starts at ENABLE, output shaped by envelope."""
    time = np.arange(0.0, stop, 1.0 / (F0 * points_per_cycle))
    time = np.append(time, stop)
    on = time >= ENABLE
    phase = 2 * math.pi * F0 * (time - ENABLE)
    source = np.where(on, TONE * np.sin(phase), 0.0)
    output = 0.9 + np.where(on, envelope(time - ENABLE) * gain * TONE / 2 * np.sin(phase + 0.7), 0.0)
    enable = np.clip((time - ENABLE + 0.5e-9) / 1e-9, 0.0, 1.0) * 1.8
    return time, source, output, enable


def exponential(tau):
    return lambda t: 1.0 - np.exp(-t / tau)


def test_gain_of_a_known_stage():
    print("checking the gain of a settled 20 dB stage")
    result = function.measure(*record(10.0, lambda t: np.ones_like(t)), F0)
    assert result.gain_db == pytest.approx(20.0, abs=0.01)
    assert result.enable_s == pytest.approx(ENABLE, abs=1e-12)


def test_gain_refers_to_the_available_voltage():
    print("checking that a stage of half the gain reads 6 dB lower")
    result = function.measure(*record(5.0, lambda t: np.ones_like(t)), F0)
    assert result.gain_db == pytest.approx(20 * math.log10(5.0), abs=0.01)


def test_wake_of_an_exponential_rise():
    # 1 - exp(-t/tau) reaches -1 dB (0.891) at t = tau ln(1/0.109) = 2.216 tau
    print("checking the wake-up time of a 20 ns exponential rise")
    result = function.measure(*record(10.0, exponential(20e-9)), F0)
    assert result.wake_s == pytest.approx(2.216 * 20e-9, abs=4 / F0)


def test_wake_covers_overshoot_and_undershoot():
    # An overshoot of +1.5 dB that decays late must set the wake time as an undershoot does
    print("checking overshoot and undershoot in both orders")
    over_then_under = lambda t: np.where(t < 40e-9, 0.5, np.where(t < 120e-9, 1.25, 1.0))
    under_then_over = lambda t: np.where(t < 40e-9, 1.25, np.where(t < 120e-9, 0.5, 1.0))
    for envelope in (over_then_under, under_then_over):
        result = function.measure(*record(10.0, envelope), F0)
        assert result.wake_s == pytest.approx(120e-9, abs=4 / F0)


def test_output_that_never_settles_fails():
    print("checking that a swinging output fails")
    with pytest.raises(MeasureError, match="never settles"):
        function.measure(*record(10.0, lambda t: 1.0 + 0.5 * np.sin(2 * math.pi * t / 50e-9)), F0)


def test_enable_that_never_rises_fails():
    print("checking that a missing enable edge fails")
    time, source, output, enable = record(10.0, lambda t: np.ones_like(t))
    with pytest.raises(MeasureError, match="never rises"):
        function.measure(time, source, output, np.zeros_like(enable), F0)


def test_missing_vector_fails(tmp_path, capsys):
    print("checking that a file without the mixer vector fails")
    time, source, output, enable = record(10.0, lambda t: np.ones_like(t))
    path = tmp_path / "function.txt"
    make_cases.write_wrdata(path, [("time", time), ("vsource", source), ("venable", enable)])
    assert function.main([str(path), "--f0", str(F0)]) == 1
    assert "vmixer" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    print("checking that a garbled file fails")
    path = tmp_path / "function.txt"
    path.write_text(" time vsource vmixer venable\n 0 0 0.9 0\n 1e-12 zero 0.9 0\n")
    assert function.main([str(path), "--f0", str(F0)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures")
    time, source, output, enable = record(10.0, exponential(20e-9))
    path = tmp_path / "function.txt"
    make_cases.write_wrdata(path, [("time", time), ("vsource", source), ("vmixer", output), ("venable", enable)])
    assert function.main([str(path), "--f0", str(F0)]) == 0
    text = capsys.readouterr().out
    assert "gain_db = 20.00" in text
    assert "wake_ns = " in text
