# Gain settling after mode changes

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import waveform
from lna.p1db import MeasureError, fundamental

PINS = ("lowgain", "lowpower")
SETTLED_WINDOWS = 10
FLATNESS_DB = 0.1
HOLD_START = 40e-9


@dataclass
class Edge:
    pin: str
    rising: bool
    time: float

    @property
    def name(self):
        return f"{self.pin}_{'up' if self.rising else 'down'}"


@dataclass
class Settling:
    edge: Edge
    gain_db: float
    settle_s: float
    windows: list


@dataclass
class ModeSteps:
    gains_db: dict
    edges: list


def crossings(time, values, level):
    """Times at which values cross level, each with its direction, interpolated between samples."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), bool(above[index])))
    return found


def find_edges(time, pins, supply):
    """One rising and one falling edge of each pin at half the supply, lowgain's pair before lowpower's."""
    level = 0.5 * float(np.min(supply))
    if not level > 0.0:
        raise MeasureError(f"the supply is at {np.min(supply):g} V, so no pin can be stepped")
    edges = []
    for pin in PINS:
        found = crossings(time, pins[pin], level)
        directions = [rising for _, rising in found]
        if directions != [True, False]:
            pattern = ", ".join("up" if rising else "down" for rising in directions) or "none"
            raise MeasureError(f"{pin} must rise once and fall once across {level:.3f} V; its edges are: {pattern}")
        edges += [Edge(pin, rising, moment) for moment, rising in found]
    times = [edge.time for edge in edges]
    if times != sorted(times):
        raise MeasureError("the edges must come in the order lowgain up, lowgain down, lowpower up, lowpower down")
    return edges


def window_gains(time, source, output, f0, start, stop, cycles):
    """Gain of each whole window of cycles from start to stop, as (end of window, gain in dB)."""
    window = cycles / f0
    count = int((stop - start) / window + 1e-9)
    gains = []
    for index in range(count):
        begin = start + index * window
        label = f"window from {begin * 1e9:.2f} ns"
        source_peak = fundamental(time, source, f0, begin, begin + window, label=f"source, {label}")
        output_peak = fundamental(time, output, f0, begin, begin + window, label=f"output, {label}")
        if source_peak <= 0.0:
            raise MeasureError(f"no tone at {f0:g} Hz in the source, {label}")
        gains.append((begin + window, 20 * math.log10(max(output_peak, 1e-30) / (source_peak / 2))))
    return gains


def settled_gain(windows, label):
    """Mean gain of the last windows, which must lie flat."""
    if len(windows) < SETTLED_WINDOWS:
        raise MeasureError(f"{label}: {len(windows)} windows, at least {SETTLED_WINDOWS} needed")
    tail = np.array([gain for _, gain in windows[-SETTLED_WINDOWS:]])
    if np.ptp(tail) > FLATNESS_DB:
        raise MeasureError(f"{label}: the gain moves {np.ptp(tail):.3f} dB over its last {SETTLED_WINDOWS} windows, "
                           "so it has not settled")
    return float(np.mean(tail))


def hold_gain(time, source, output, f0, cycles=20, start=HOLD_START):
    """Settled gain of a run held in one mode from its operating point."""
    return settled_gain(window_gains(time, source, output, f0, start, time[-1], cycles), "hold run")


def settling(time, source, output, f0, edge, stop, gain_db, cycles=20, band_db=0.5):
    """Time from an edge until every later window's gain up to stop stays within band_db of gain_db."""
    # End a cycle before the next edge, so that no window reaches it
    windows = window_gains(time, source, output, f0, edge.time, stop - 1 / f0, cycles)
    if len(windows) < 2 * SETTLED_WINDOWS:
        raise MeasureError(
            f"{edge.name}: {len(windows)} windows of {cycles} cycles before the next edge, "
            f"at least {2 * SETTLED_WINDOWS} needed")

    # Settled from the end of the last window outside the band
    outside = [end for end, gain in windows if abs(gain - gain_db) > band_db]
    if not outside:
        return Settling(edge, gain_db, 0.0, windows)
    if outside[-1] >= windows[-SETTLED_WINDOWS][0]:
        raise MeasureError(
            f"{edge.name}: the gain is {windows[-1][1] - gain_db:+.2f} dB from the new mode's {gain_db:.2f} dB "
            f"at the next edge, and outside the {band_db:g} dB band among the last {SETTLED_WINDOWS} windows, "
            "so it does not settle within the segment")
    return Settling(edge, gain_db, outside[-1] - edge.time, windows)


def measure(time, source, output, pins, supply, holds, f0, cycles=20, band_db=0.5):
    """Settling of each edge; holds maps lowgain and lowpower to (time, source, output) of their hold runs."""
    edges = find_edges(time, pins, supply)

    # Default mode's gain over the last windows before the first edge, and each mode's from its hold run
    start = edges[0].time - (SETTLED_WINDOWS * cycles + 1) / f0
    if start < time[0]:
        raise MeasureError(f"the run holds less than {SETTLED_WINDOWS} windows before the first edge")
    gains = {"default": settled_gain(window_gains(time, source, output, f0, start, edges[0].time - 1 / f0, cycles),
                                     "before the first edge")}
    for pin in PINS:
        if pin not in holds:
            raise MeasureError(f"no hold run of {pin}")
        try:
            gains[pin] = hold_gain(*holds[pin], f0, cycles)
        except MeasureError as error:
            raise MeasureError(f"{pin} {error}") from None

    # Each edge against the gain of the mode it enters
    stops = [edge.time for edge in edges[1:]] + [time[-1] + 1 / f0]
    results = [settling(time, source, output, f0, edge, stop, gains[edge.pin if edge.rising else "default"],
                        cycles, band_db) for edge, stop in zip(edges, stops)]
    return ModeSteps(gains, results)


def worst(results):
    """Longest settling of each pin over its two edges."""
    found = {}
    for result in results:
        found[result.edge.pin] = max(found.get(result.edge.pin, 0.0), result.settle_s)
    missing = [pin for pin in PINS if pin not in found]
    if missing:
        raise MeasureError(f"no edge of {', '.join(missing)} was measured")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lna.modestep", description="Gain settling after mode changes")
    parser.add_argument("file", nargs="?", help="wrdata file; default modestep.txt in $SIGNOFF_DIR")
    parser.add_argument("--f0", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=int, default=20, help="tone cycles in each window")
    parser.add_argument("--band-db", type=float, default=0.5, help="settling band of the gain in dB")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("modestep: error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(folder) / "modestep.txt"
    path = Path(path)

    try:
        data = waveform.read(path, required=("time", "vsource", "vmixer", "vlowgain", "vlowpower", "vsupply"))
        if data.scale != "time":
            raise MeasureError(f"{path}: scale is '{data.scale}', expected time from a transient")
        print(f"modestep: reading {path}, {len(data)} points")
        holds = {}
        for pin in PINS:
            hold_path = path.with_name(f"{path.stem}_{pin}{path.suffix}")
            hold = waveform.read(hold_path, required=("time", "vsource", "vmixer"))
            print(f"modestep: reading {hold_path}, {len(hold)} points")
            holds[pin] = (hold["time"], hold["vsource"], hold["vmixer"])
        pins = {"lowgain": data["vlowgain"], "lowpower": data["vlowpower"]}
        steps = measure(data["time"], data["vsource"], data["vmixer"], pins, data["vsupply"], holds, args.f0,
                        args.cycles, args.band_db)
        slowest = worst(steps.edges)
    except ValueError as error:
        print(f"modestep: error: {error}", file=sys.stderr)
        return 1

    # Report each edge, then the worse edge of each pin
    for result in steps.edges:
        print(f"modestep: {result.edge.name} at {result.edge.time * 1e9:.2f} ns, new mode's gain "
              f"{result.gain_db:.3f} dB, {len(result.windows)} windows")
    for mode, gain_db in steps.gains_db.items():
        print(f"gain_{mode}_db = {gain_db:.3f}")
    for result in steps.edges:
        print(f"settle_{result.edge.name}_ns = {result.settle_s * 1e9:.2f}")
    for pin, settle_s in slowest.items():
        print(f"settle_{pin}_ns = {settle_s * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
