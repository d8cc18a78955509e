# Whole-circuit gain and wake-up time

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import waveform
from lna.p1db import MeasureError, fundamental


@dataclass
class Function:
    enable_s: float
    gain_db: float
    wake_s: float
    blocks: list


def enable_time(time, enable):
    """Time of the first rising crossing of half the enable's final level."""
    level = 0.5 * enable[-1]
    if level <= 0.0:
        raise MeasureError(f"enable ends at {enable[-1]:g} V, so it never rises")
    above = enable >= level
    if above[0]:
        raise MeasureError("enable is already high at the start of the transient")
    index = int(np.argmax(above))
    if not above[index]:
        raise MeasureError("enable never rises")
    fraction = (level - enable[index - 1]) / (enable[index] - enable[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def measure(time, source, output, enable, f0, cycles=20, block_cycles=4, band_db=1.0):
    """Gain over the last cycles, and the time from enable until the output stays within band_db of it."""
    period = 1.0 / f0
    stop = time[-1]
    start = stop - cycles * period
    enable_s = enable_time(time, enable)
    if start <= enable_s:
        raise MeasureError(f"the gain window starts at {start:g} s, before enable rises at {enable_s:g} s")

    # Gain from the available source voltage
    source_peak = fundamental(time, source, f0, start, stop, label="source")
    output_peak = fundamental(time, output, f0, start, stop, label="output")
    if source_peak <= 0.0 or output_peak <= 0.0:
        raise MeasureError(f"no signal at {f0:g} Hz (source {source_peak:g} V, output {output_peak:g} V)")
    gain_db = 20 * math.log10(output_peak / (source_peak / 2))

    # Output amplitude in blocks from enable up to the gain window
    block = block_cycles * period
    count = int((start - enable_s) // block)
    if count < 1:
        raise MeasureError("no whole block of carrier between enable and the gain window")
    blocks = []
    for index in range(count):
        begin = enable_s + index * block
        peak = fundamental(time, output, f0, begin, begin + block, label=f"block {index + 1}")
        error_db = 20 * math.log10(max(peak, 1e-30) / output_peak)
        blocks.append((begin + block, error_db))

    # Settled from the end of the last block outside the band
    outside = [end for end, error_db in blocks if abs(error_db) > band_db]
    if not outside:
        wake_s = 0.0
    elif outside[-1] >= blocks[-1][0]:
        raise MeasureError(
            f"output is still {blocks[-1][1]:+.2f} dB from its final amplitude when the gain window starts, "
            f"so it never settles within {band_db:g} dB")
    else:
        wake_s = outside[-1] - enable_s
    return Function(enable_s, gain_db, wake_s, blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lna.function", description="Whole-circuit gain and wake-up time")
    parser.add_argument("file", nargs="?", help="wrdata file; default function.txt in $SIGNOFF_DIR")
    parser.add_argument("--f0", type=float, required=True, help="carrier frequency in Hz")
    parser.add_argument("--cycles", type=int, default=20, help="cycles at the end of the run for the gain")
    parser.add_argument("--block", type=int, default=4, help="cycles in each block of the wake-up record")
    parser.add_argument("--band-db", type=float, default=1.0, help="settling band of the output amplitude in dB")
    parser.add_argument("--source", default="vsource", help="vector of the source's open-circuit voltage")
    parser.add_argument("--output", default="vmixer", help="vector of the mixer input voltage")
    parser.add_argument("--enable", default="venable", help="vector of the enable pin voltage")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("function: error: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(folder) / "function.txt"

    try:
        data = waveform.read(path, required=("time", args.source, args.output, args.enable))
        if data.scale != "time":
            raise MeasureError(f"{path}: scale is '{data.scale}', expected time from a transient")
        print(f"function: reading {path}, {len(data)} points")
        result = measure(data["time"], data[args.source], data[args.output], data[args.enable], args.f0,
                         args.cycles, args.block, args.band_db)
    except ValueError as error:
        print(f"function: error: {error}", file=sys.stderr)
        return 1

    print(f"function: enable rises at {result.enable_s * 1e9:.3f} ns")
    print(f"gain_db = {result.gain_db:.3f}")
    print(f"wake_ns = {result.wake_s * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
