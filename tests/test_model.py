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


def lossless_input(temperature, pad_resistance):
    """Input network whose only noisy parts are the source and a resistor from pad to ground."""
    omega = model.OMEGA * np.array([1, 2])

    def inductor(henry):
        return 1 / (1j * omega * henry)

    def capacitor(farad):
        return 1j * omega * farad

    gm, cgs = 0.05, 400e-15
    core = np.array([[[capacitor(cgs)[k], -capacitor(cgs)[k]],
                      [-capacitor(cgs)[k] - gm, capacitor(cgs)[k] + gm]] for k in range(2)])
    return model.Parameters(
        polynomial=np.array([4e-3, gm, 0.0, -0.05, 0.0, 0.0]), gate_sweep=(np.array([-0.1, 0.1]), np.zeros(2)),
        stage=model.Stage([0.01, 0.5], [0.1, 4.0]), vdd=1.8,
        pad_capacitance=np.array([400e-15, 0.0, 0.0]), pad_conductance=np.zeros(2),
        y_lsh=inductor(9e-9) + 1 / pad_resistance, y_lg=inductor(8e-9), y_ls=inductor(0.7e-9),
        y_cblk=capacitor(5e-12), y_cex=capacitor(200e-15), y_rbias=np.zeros(2, dtype=complex),
        r_gate=np.full(2, 1e-6), y_core=core, y_drain_core=np.array([[gm, -gm]] * 2, dtype=complex),
        c_pad_wire=20e-15, c_a_wire=10e-15, c_gate_wire=15e-15, c_source_wire=10e-15,
        z_drain=100.0, h_mix=0.9, y_tank=0j, y_xld=0j, y_mix=0j, drain_noise=0.0, temperature=temperature)


@pytest.mark.parametrize("temperature, expected_db", [(290.0, 10 * math.log10(2)), (580.0, 10 * math.log10(3))])
def test_noise_of_a_matched_pad_resistor(temperature, expected_db):
    print(f"50 ohm from pad to ground at {temperature:g} K, every other part lossless")
    found, shares = model.Model(lossless_input(temperature, model.RS)).noise_figure_db()
    print(f"NF {found:.4f} dB, expected {expected_db:.4f} dB; shares {shares}")
    assert abs(found - expected_db) < 0.01


def test_noise_of_a_lossless_input_is_zero():
    print("pad resistor far above the source, every other part lossless")
    found, _ = model.Model(lossless_input(290.0, 1e12)).noise_figure_db()
    print(f"NF {found:.5f} dB")
    assert abs(found) < 0.01


def test_mode_pins_of_each_mode():
    print("mode pin levels written into the block decks")
    assert "vlowgain lowgain 0 {lowgain*vdd}" in model.mode_pins("default")
    assert ".param lowgain=0 lowpower=0" in model.mode_pins("default")
    assert ".param lowgain=1 lowpower=0" in model.mode_pins("lowgain")
    assert ".param lowgain=0 lowpower=1" in model.mode_pins("lowpower")
    with pytest.raises(model.ModelError, match="unknown mode"):
        model.mode_pins("lowboth")


@pytest.mark.parametrize("mode", ["default", "lowgain", "lowpower"])
def test_block_decks_drive_every_die_pin(mode):
    print(f"lna_die instances of the {mode} block decks against the subcircuit's pins")
    top = model.read_top(ROOT / "cells" / "lna_top.spice")
    die = (ROOT / "cells" / "lna_die.spice").read_text().lower().split(".subckt lna_die")[1].splitlines()[0].split()
    parts = ROOT / "benches" / "bench_parts.spice"
    decks = model.blocks_deck("h", "n", parts, top, mode) + model.drain_deck("h", "n", parts, top, mode)
    instances = [line.split() for line in decks.splitlines() if line.startswith("x") and line.endswith("lna_die")]
    print(f"{len(instances)} instances, {len(die)} pins each")
    assert len(instances) == len(model.PAD_BIASES) + 6
    for tokens in instances:
        assert len(tokens) == len(die) + 2
    powered = [tokens for tokens in instances if tokens[0].startswith("xdie_")]
    assert all(tokens[1 + die.index("lowgain")] == "lowgain" for tokens in powered)
    assert all(tokens[1 + die.index("lowpower")] == "lowpower" for tokens in powered)
    unpowered = [tokens for tokens in instances if tokens[0].startswith("xpad")]
    assert all(tokens[1 + die.index("lowgain")] == "0" for tokens in unpowered)
