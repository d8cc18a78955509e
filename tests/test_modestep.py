# Mode-change settling tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna import modestep  # noqa: E402
from lna.p1db import MeasureError  # noqa: E402

F0 = 2.44e9
VDD = 1.8
TONE = 6.325e-3
WINDOW = 20 / F0
FIRST = 100e-9
SEGMENT = 300e-9
EDGES = [FIRST + index * SEGMENT for index in range(4)]
STOP = FIRST + 4 * SEGMENT
GAINS = {"default": 10.0, "lowgain": 3.0, "lowpower": 8.0}


def pulse(time, rise, fall, edge=1e-9):
    return VDD * np.clip(np.minimum((time - rise) / edge, 1 - (time - fall) / edge), 0.0, 1.0)


def record(lags=(0, 0, 0, 0), offsets_db=(0.0, 0.0, 0.0, 0.0), gains=GAINS, order=(0, 1, 2, 3), points=24):
    """Source, mixer input, pins and supply; after edge i the gain stays offsets_db[i] off for lags[i] windows."""
    time = np.arange(0.0, STOP, 1.0 / (F0 * points))
    phase = 2 * math.pi * F0 * time
    modes = ["lowgain", "default", "lowpower", "default"]
    edges = [EDGES[index] for index in order]
    gain = np.full_like(time, gains["default"])
    for index, start in enumerate(EDGES):
        after = time >= start + 0.5e-9
        gain = np.where(after, gains[modes[index]], gain)
        held = after & (time < start + 0.5e-9 + lags[index] * WINDOW)
        gain = np.where(held, gains[modes[index]] * 10 ** (offsets_db[index] / 20), gain)
    source = TONE * np.sin(phase)
    output = 0.9 + gain * TONE / 2 * np.sin(phase + 0.7)
    pins = {"lowgain": pulse(time, edges[0], edges[1]), "lowpower": pulse(time, edges[2], edges[3])}
    return time, source, output, pins, np.full_like(time, VDD)


def hold(gain, points=24, stop=130e-9):
    """A run held in one mode: source and mixer input at a fixed gain."""
    time = np.arange(0.0, stop, 1.0 / (F0 * points))
    phase = 2 * math.pi * F0 * time
    return time, TONE * np.sin(phase), 0.9 + gain * TONE / 2 * np.sin(phase + 0.7)


def holds(gains=GAINS):
    return {"lowgain": hold(gains["lowgain"]), "lowpower": hold(gains["lowpower"])}


def measure(data, gains=GAINS):
    time, source, output, pins, supply = data
    return modestep.measure(time, source, output, pins, supply, holds(gains), F0)


def by_name(steps):
    return {result.edge.name: result for result in steps.edges}


def test_settled_gains_of_each_mode():
    print("checking the settled gain after each edge against the stage's gains")
    steps = measure(record())
    found = by_name(steps)
    print({name: round(result.gain_db, 3) for name, result in found.items()})
    assert steps.gains_db["default"] == pytest.approx(20.0, abs=0.01)
    assert found["lowgain_up"].gain_db == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert found["lowgain_down"].gain_db == pytest.approx(20.0, abs=0.01)
    assert found["lowpower_up"].gain_db == pytest.approx(20 * math.log10(8.0), abs=0.01)
    assert found["lowpower_down"].gain_db == pytest.approx(20.0, abs=0.01)


def test_gain_of_half_the_stage_reads_6_db_lower():
    print("checking that a default gain of half reads 6 dB lower")
    gains = {"default": 5.0, "lowgain": 3.0, "lowpower": 4.0}
    steps = measure(record(gains=gains), gains)
    assert steps.gains_db["default"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert steps.gains_db["lowpower"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_settling_is_against_the_hold_run():
    print("checking that a hold run 1 dB above the segment's gain leaves the low-gain edge unsettled")
    gains = dict(GAINS, lowgain=GAINS["lowgain"] * 10 ** (1 / 20))
    with pytest.raises(MeasureError, match="does not settle within the segment"):
        measure(record(), gains)


def test_hold_run_that_drifts_fails():
    print("checking that a hold run whose gain still moves is refused")
    time, source, output = hold(3.0)
    output = 0.9 + (output - 0.9) * (1 + 2 * time / time[-1])
    time_s, source_s, output_s, pins, supply = record()
    with pytest.raises(MeasureError, match="lowgain hold run.*not settled"):
        modestep.measure(time_s, source_s, output_s, pins, supply,
                         {"lowgain": (time, source, output), "lowpower": hold(8.0)}, F0)


def test_missing_hold_run_fails():
    print("checking that a missing hold run is refused")
    time, source, output, pins, supply = record()
    with pytest.raises(MeasureError, match="no hold run of lowpower"):
        modestep.measure(time, source, output, pins, supply, {"lowgain": hold(3.0)}, F0)


def test_immediate_steps_settle_at_the_first_windows():
    print("checking that a gain which steps at the edge settles within the first window")
    steps = measure(record())
    for result in steps.edges:
        print(f"{result.edge.name}: {result.settle_s * 1e9:.2f} ns")
        assert result.settle_s <= WINDOW * (1 + 1e-6)


def test_edge_times_at_half_the_supply():
    print("checking the edge times against the pins' ramps")
    steps = measure(record())
    for result, start in zip(steps.edges, EDGES):
        assert result.edge.time == pytest.approx(start + 0.5e-9, abs=1e-12)


def test_known_hold_after_an_edge():
    print("checking a gain held 3 dB low for 12 windows after lowgain rises")
    steps = measure(record(lags=(12, 0, 0, 0), offsets_db=(-3.0, 0, 0, 0)))
    found = by_name(steps)
    print(f"lowgain up settles in {found['lowgain_up'].settle_s * 1e9:.2f} ns")
    assert found["lowgain_up"].settle_s == pytest.approx(12 * WINDOW, abs=0.02 * WINDOW)


def test_a_high_gain_is_outside_the_band_too():
    print("checking that a gain held 1 dB high counts against the settling")
    steps = measure(record(lags=(0, 0, 8, 0), offsets_db=(0, 0, 1.0, 0)))
    assert by_name(steps)["lowpower_up"].settle_s == pytest.approx(8 * WINDOW, abs=0.02 * WINDOW)


def test_a_small_offset_stays_inside_the_band():
    print("checking that a gain held 0.3 dB off is already settled")
    steps = measure(record(lags=(0, 20, 0, 0), offsets_db=(0, -0.3, 0, 0)))
    assert by_name(steps)["lowgain_down"].settle_s <= WINDOW * (1 + 1e-6)


@pytest.mark.parametrize("lags", [(5, 15, 0, 0), (15, 5, 0, 0)])
def test_worst_edge_of_a_pin_either_way(lags):
    print(f"checking that the slower lowgain edge is reported, windows held {lags[:2]}")
    steps = measure(record(lags=lags, offsets_db=(-2.0, 2.0, 0, 0)))
    slowest = modestep.worst(steps.edges)
    print(f"lowgain {slowest['lowgain'] * 1e9:.2f} ns, lowpower {slowest['lowpower'] * 1e9:.2f} ns")
    assert slowest["lowgain"] == pytest.approx(15 * WINDOW, abs=0.02 * WINDOW)
    assert slowest["lowpower"] <= WINDOW * (1 + 1e-6)


@pytest.mark.parametrize("lags", [(0, 0, 4, 11), (0, 0, 11, 4)])
def test_worst_edge_of_lowpower_either_way(lags):
    print(f"checking that the slower lowpower edge is reported, windows held {lags[2:]}")
    steps = measure(record(lags=lags, offsets_db=(0, 0, -2.0, -2.0)))
    assert modestep.worst(steps.edges)["lowpower"] == pytest.approx(11 * WINDOW, abs=0.02 * WINDOW)


def test_swapped_pins_fail():
    print("checking that lowpower stepping before lowgain is refused")
    with pytest.raises(MeasureError, match="order"):
        measure(record(order=(2, 3, 0, 1)))


def test_pin_that_never_rises_fails():
    print("checking that a pin held low is refused")
    time, source, output, pins, supply = record()
    pins["lowgain"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="lowgain must rise once and fall once"):
        modestep.measure(time, source, output, pins, supply, holds(), F0)


def test_gain_drifting_out_before_the_next_edge_fails():
    print("checking that a gain which drifts out of the band before the next edge is refused")
    time, source, output, pins, supply = record()
    drift = np.where((time > EDGES[0]) & (time < EDGES[1]), 1 + 0.3 * (time - EDGES[0]) / SEGMENT, 1.0)
    output = 0.9 + (output - 0.9) * drift
    with pytest.raises(MeasureError, match="does not settle within the segment"):
        modestep.measure(time, source, output, pins, supply, holds(), F0)


def test_gain_outside_the_band_up_to_the_next_edge_fails():
    print("checking that a gain held off to the next edge is refused")
    with pytest.raises(MeasureError, match="does not settle within the segment"):
        measure(record(lags=(0, 0, 33, 0), offsets_db=(0, 0, -3.0, 0)))


def test_too_short_a_segment_fails():
    print("checking that a segment of fewer than 20 windows is refused")
    time, source, output, pins, supply = record()
    pins["lowpower"] = pulse(time, EDGES[2], EDGES[2] + 15 * WINDOW)
    with pytest.raises(MeasureError, match="at least 20 needed"):
        modestep.measure(time, source, output, pins, supply, holds(), F0)


def test_coarse_time_steps_fail():
    print("checking that 5 points a cycle are refused")
    with pytest.raises(MeasureError, match="coarser"):
        measure(record(points=5))


def write(path, data, names=("vsource", "vmixer", "vlowgain", "vlowpower", "vsupply"), gains=GAINS):
    time, source, output, pins, supply = data
    columns = {"vsource": source, "vmixer": output, "vlowgain": pins["lowgain"], "vlowpower": pins["lowpower"],
               "vsupply": supply}
    table = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(("time",) + tuple(names)), comments="", fmt="%.10e")
    for pin, (hold_time, hold_source, hold_output) in holds(gains).items():
        np.savetxt(path.with_name(f"{path.stem}_{pin}.txt"), np.column_stack([hold_time, hold_source, hold_output]),
                   header="time vsource vmixer", comments="", fmt="%.10e")


def test_main_prints_every_figure(tmp_path, capsys):
    print("checking the figures printed from a written run")
    path = tmp_path / "modestep.txt"
    write(path, record(lags=(12, 0, 0, 6), offsets_db=(-3.0, 0, 0, 2.0)))
    assert modestep.main([str(path), "--f0", str(F0)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(lines)
    assert float(lines["settle_lowgain_ns"]) == pytest.approx(12 * WINDOW * 1e9, abs=0.2)
    assert float(lines["settle_lowpower_ns"]) == pytest.approx(6 * WINDOW * 1e9, abs=0.2)
    assert float(lines["gain_default_db"]) == pytest.approx(20.0, abs=0.01)
    assert float(lines["gain_lowgain_db"]) == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_missing_hold_file_fails(tmp_path):
    print("checking that a run folder without the low-power hold run fails")
    path = tmp_path / "modestep.txt"
    write(path, record())
    (tmp_path / "modestep_lowpower.txt").unlink()
    assert modestep.main([str(path), "--f0", str(F0)]) == 1


def test_missing_file_fails(tmp_path):
    print("checking that a missing waveform file fails")
    assert modestep.main([str(tmp_path / "none.txt"), "--f0", str(F0)]) == 1


def test_missing_vector_fails(tmp_path):
    print("checking that a file without the lowpower pin fails")
    path = tmp_path / "modestep.txt"
    write(path, record(), names=("vsource", "vmixer", "vlowgain", "vsupply"))
    assert modestep.main([str(path), "--f0", str(F0)]) == 1


def test_garbled_file_fails(tmp_path):
    print("checking that a garbled row fails")
    path = tmp_path / "modestep.txt"
    write(path, record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert modestep.main([str(path), "--f0", str(F0)]) == 1
