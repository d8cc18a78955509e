# Input 1 dB compression from a stepped transient

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from lna import waveform

POINTS_PER_CYCLE = 128
COARSEST_STEP_CYCLES = 0.1
SPACING_TOLERANCE_DB = 0.1


class MeasureError(ValueError):
    pass


@dataclass
class Step:
    index: int
    source_peak: float
    output_peak: float
    pin_dbm: float
    gain_db: float


@dataclass
class Compression:
    steps: list
    gain_small_db: float
    p1db_in_dbm: float


def fundamental(time, values, f0, start, stop, label="signal"):
    """Peak amplitude of the f0 component over [start, stop], a whole number of cycles."""
    period = 1.0 / f0
    cycles = round((stop - start) / period)
    if cycles < 1 or abs((stop - start) / period - cycles) > 1e-6:
        raise MeasureError(f"window of {label} is not a whole number of cycles: {start:g} to {stop:g} s")

    # Check coverage and time grid
    if time[0] > start + 1e-6 * period or time[-1] < stop - 1e-6 * period:
        raise MeasureError(
            f"{label}: transient covers {time[0]:g} to {time[-1]:g} s, the window needs {start:g} to {stop:g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{label}: time does not increase monotonically")
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    if np.max(np.diff(edges)) > COARSEST_STEP_CYCLES * period:
        raise MeasureError(
            f"{label}: time step up to {np.max(np.diff(edges)):g} s within {start:g} to {stop:g} s, "
            f"coarser than {COARSEST_STEP_CYCLES:g} of a cycle; limit the deck's maximum step")

    # Project onto f0 on a uniform grid
    count = cycles * POINTS_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, values)
    phasor = 2.0 / count * np.sum(samples * np.exp(-2j * math.pi * f0 * grid))
    return abs(phasor)


def measure_steps(time, source, output, f0, start, steps, cycles, rs=50.0, window_cycles=10):
    if window_cycles > cycles:
        raise MeasureError(f"window of {window_cycles} cycles is longer than a step of {cycles} cycles")
    period = 1.0 / f0

    results = []
    for index in range(steps):
        stop = start + (index + 1) * cycles * period
        window = (stop - window_cycles * period, stop)
        source_peak = fundamental(time, source, f0, *window, label=f"step {index + 1} source")
        output_peak = fundamental(time, output, f0, *window, label=f"step {index + 1} output")
        if source_peak <= 0.0 or output_peak <= 0.0:
            raise MeasureError(
                f"step {index + 1}: no signal at {f0:g} Hz (source {source_peak:g} V, output {output_peak:g} V)")
        pin_dbm = 10 * math.log10(source_peak**2 / (8 * rs) / 1e-3)
        gain_db = 20 * math.log10(output_peak / (source_peak / 2))
        results.append(Step(index + 1, source_peak, output_peak, pin_dbm, gain_db))
    return results


def check_spacing(steps, step_db):
    for before, after in zip(steps, steps[1:]):
        spacing = after.pin_dbm - before.pin_dbm
        if abs(spacing - step_db) > SPACING_TOLERANCE_DB:
            raise MeasureError(
                f"steps {before.index} and {after.index} are {spacing:.3f} dB apart, expected {step_db:g} dB "
                f"within {SPACING_TOLERANCE_DB:g} dB; check the deck's source steps and the start time")


def compression(steps):
    gain_small = steps[0].gain_db

    # Interpolate between the steps that straddle 1 dB
    for before, after in zip(steps, steps[1:]):
        if after.gain_db <= gain_small - 1.0:
            drop_before = gain_small - before.gain_db
            drop_after = gain_small - after.gain_db
            fraction = (1.0 - drop_before) / (drop_after - drop_before)
            p1db = before.pin_dbm + fraction * (after.pin_dbm - before.pin_dbm)
            return Compression(steps, gain_small, p1db)

    last = steps[-1]
    raise MeasureError(
        f"undecided: gain falls only {gain_small - last.gain_db:.3f} dB by the last step "
        f"(step {last.index}, {last.pin_dbm:.2f} dBm), so no 1 dB compression point lies within the steps")


def measure(time, source, output, f0, start, steps, cycles, step_db, rs=50.0, window_cycles=10):
    results = measure_steps(time, source, output, f0, start, steps, cycles, rs, window_cycles)
    check_spacing(results, step_db)
    return compression(results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lna.p1db", description="Input 1 dB compression from a stepped transient")
    parser.add_argument("file", help="wrdata file with time, source and output vectors")
    parser.add_argument("--f0", type=float, required=True, help="carrier frequency in Hz")
    parser.add_argument("--cycles", type=int, required=True, help="carrier cycles per power step")
    parser.add_argument("--steps", type=int, required=True, help="number of power steps")
    parser.add_argument("--start", type=float, required=True, help="start time of the first step in s")
    parser.add_argument("--step-db", type=float, required=True, help="power step in dB")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--window", type=int, default=10, help="cycles measured at the end of each step")
    parser.add_argument("--source", default="vsrc", help="vector of the source's open-circuit voltage")
    parser.add_argument("--output", default="vout", help="vector of the output voltage")
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, required=("time", args.source, args.output), min_rows=args.steps * args.cycles)
        if data.scale != "time":
            raise MeasureError(f"{args.file}: scale is '{data.scale}', expected time from a transient")
        steps = measure_steps(data["time"], data[args.source], data[args.output], args.f0, args.start,
                              args.steps, args.cycles, args.rs, args.window)

        # Log every step before judging them
        gain_small = steps[0].gain_db
        for step in steps:
            print(f"step {step.index} pin {step.pin_dbm:.2f} dBm gain {step.gain_db:.3f} dB "
                  f"compression {gain_small - step.gain_db:.3f} dB")
        check_spacing(steps, args.step_db)
        result = compression(steps)
    except ValueError as error:
        print(f"p1db: error: {error}", file=sys.stderr)
        return 1

    print(f"gain_small_db = {result.gain_small_db:.3f}")
    print(f"p1db_in_dbm = {result.p1db_in_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
