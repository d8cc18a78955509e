# Behavioural model tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from lna import model  # noqa: E402

A1 = 0.05
A3 = -0.08
# sqrt(4/3 * 0.05 / 0.08) V, worked by hand for the cubic in model_gate_cubic.txt
IIP3_KNOWN_V = 0.912870929


def db(ratio):
    return 20 * math.log10(ratio)


def cubic(a1, a3):
    return lambda v: a1 * v + a3 * v**3


def test_known_cubic_iip3():
    print("two tones on a known cubic")
    found = model.two_tone_iip3(cubic(A1, A3), [(2.44e9, 1e-3), (2.441e9, 1e-3)])
    expected = math.sqrt(4 / 3 * abs(A1 / A3))
    print(f"IIP3 {found:.6f} V, expected {expected:.6f} V")
    assert abs(db(found / expected)) < 0.1


def test_known_cubic_p1db_below_iip3():
    print("1 dB compression of a known cubic against its IIP3")
    gap = db(model.iip3_amplitude(A1, A3) / model.p1db_amplitude(A1, A3))
    print(f"P1dB lies {gap:.3f} dB below IIP3")
    assert abs(gap - 9.64) < 0.1


@pytest.mark.parametrize("tones", [
    [(2.44e9, 2e-3), (2.445e9, 0.5e-3)],
    [(2.40e9, 1e-3), (2.47e9, 3e-3)],
])
def test_unequal_tones_either_order(tones):
    print(f"unequal tones {tones}")
    forward = model.two_tone_iip3(cubic(A1, A3), tones)
    backward = model.two_tone_iip3(cubic(A1, A3), tones[::-1])
    print(f"IIP3 {forward:.6f} V and {backward:.6f} V")
    assert abs(db(forward / backward)) < 0.01
    assert abs(db(forward / model.iip3_amplitude(A1, A3))) < 0.1


def test_fitted_cubic_gives_known_iip3():
    print("fit of model_gate_cubic.txt against the hand value")
    data = model.read_block(CASES / "model_gate_cubic.txt", ["id_gate"], min_rows=11)
    polynomial = model.fit_transconductor(data.vectors[data.scale], data["id_gate"])
    print(f"a1 {polynomial[1]:.6g} S, a3 {polynomial[3]:.6g} A/V^3, a5 {polynomial[5]:.3g} A/V^5")
    found = model.iip3_amplitude(polynomial[1], polynomial[3])
    assert abs(db(found / IIP3_KNOWN_V)) < 0.1


@pytest.mark.parametrize("scale_a1, scale_a3", [(2, 1), (0.5, 1), (1, 2), (1, 0.5)])
def test_factor_two_is_caught(scale_a1, scale_a3):
    print(f"a1 times {scale_a1}, a3 times {scale_a3}, against the hand value")
    found = model.two_tone_iip3(cubic(A1 * scale_a1, A3 * scale_a3), [(2.44e9, 1e-3), (2.441e9, 1e-3)])
    error = abs(db(found / IIP3_KNOWN_V))
    print(f"IIP3 moves {error:.2f} dB")
    assert error > 1.0


@pytest.mark.parametrize("name, message", [
    ("model_gate_missing.txt", "no vector 'id_gate'"),
    ("model_gate_nan.txt", "not a number|not finite"),
    ("model_gate_empty.txt", "empty file"),
])
def test_garbled_block_file_fails(name, message):
    print(f"garbled block result {name}")
    with pytest.raises(model.ModelError, match=message) as caught:
        model.read_block(CASES / name, ["id_gate"], min_rows=11)
    print(f"refused: {caught.value}")


def test_garbled_block_file_yields_no_figure(tmp_path):
    print("parameters from a run folder whose gate sweep is garbled")
    (tmp_path / "model_gate.txt").write_text((CASES / "model_gate_nan.txt").read_text())
    top = model.read_top(ROOT / "cells" / "lna_top.spice")
    with pytest.raises(model.ModelError) as caught:
        model.parameters(tmp_path, top, 1.8)
    print(f"refused: {caught.value}")


def test_lna_top_elements_read():
    print("element lines of lna_top")
    top = model.read_top(ROOT / "cells" / "lna_top.spice")
    assert model.spice_number(top["cw_g"].rest[0]) == pytest.approx(15e-15)
    assert top["rgate_metal"].nodes == ["gate_mid", "g"]
    assert top["xrgate_poly"].rest[0] == "sky130_fd_pr__res_generic_po"
    with pytest.raises(model.ModelError, match="no element"):
        model.element(top, "cw_missing", "lna_top")
