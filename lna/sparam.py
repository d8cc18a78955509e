# Input match and stability from S-parameters

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from lna import waveform

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
MIN_BAND_POINTS = 3
EDGE_TOLERANCE = 1e-9


class MeasureError(ValueError):
    pass


@dataclass
class Figures:
    s11_max_db: float
    s11_max_hz: float
    band_points: int
    k_min: float
    k_min_hz: float
    delta_max: float


def rollett_k(s11, s21, s12, s22):
    product = s12 * s21
    if np.any(product == 0):
        raise MeasureError("S12*S21 is zero, so Rollett K is undefined")
    delta = s11 * s22 - product
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(product))
    return k, np.abs(delta)


def measure(frequency, s11, s21, s12, s22, band, span):
    frequency = np.asarray(frequency, dtype=float)
    matrix = [np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22)]

    # Check the data
    for name, values in zip(("frequency",) + NAMES, [frequency] + matrix):
        if values.shape != frequency.shape:
            raise MeasureError(f"{name} has {values.size} points, frequency has {frequency.size}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds NaN or infinite values")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise strictly over at least two points")
    band_low, band_high = sorted(band)
    span_low, span_high = sorted(span)

    # Worst S11 in the band
    in_band = ((frequency >= band_low * (1 - EDGE_TOLERANCE))
               & (frequency <= band_high * (1 + EDGE_TOLERANCE)))
    if np.count_nonzero(in_band) < MIN_BAND_POINTS:
        raise MeasureError(
            f"{np.count_nonzero(in_band)} points from {band_low:g} to {band_high:g} Hz, "
            f"at least {MIN_BAND_POINTS} needed")
    s11_db = 20 * np.log10(np.maximum(np.abs(matrix[0][in_band]), 1e-300))
    worst = int(np.argmax(s11_db))

    # Least K over the span
    if frequency[0] > span_low * (1 + EDGE_TOLERANCE) or frequency[-1] < span_high * (1 - EDGE_TOLERANCE):
        raise MeasureError(
            f"data cover {frequency[0]:g} to {frequency[-1]:g} Hz, the span needs {span_low:g} to {span_high:g} Hz")
    in_span = ((frequency >= span_low * (1 - EDGE_TOLERANCE))
               & (frequency <= span_high * (1 + EDGE_TOLERANCE)))
    k, delta = rollett_k(*(s[in_span] for s in matrix))
    least = int(np.argmin(k))

    return Figures(
        s11_max_db=float(s11_db[worst]),
        s11_max_hz=float(frequency[in_band][worst]),
        band_points=int(np.count_nonzero(in_band)),
        k_min=float(k[least]),
        k_min_hz=float(frequency[in_span][least]),
        delta_max=float(np.max(delta)),
    )


def write_touchstone(path, frequency, s11, s21, s12, s22, z0=50.0):
    import skrf

    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = s11, s21, s12, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=matrix, z0=z0)
    stem = str(path)[:-4] if str(path).endswith(".s2p") else str(path)
    network.write_touchstone(stem)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lna.sparam", description="S11 and Rollett K from a .sp run")
    parser.add_argument("file", help="wrdata file with frequency and complex S_1_1, S_2_1, S_1_2, S_2_2")
    parser.add_argument("--band", type=float, nargs=2, default=(2.40e9, 2.48e9), metavar=("LOW", "HIGH"),
                        help="band of the S11 limit in Hz")
    parser.add_argument("--span", type=float, nargs=2, default=(0.1e9, 20e9), metavar=("LOW", "HIGH"),
                        help="span of the stability check in Hz")
    parser.add_argument("--touchstone", help="also write the two-port to this .s2p file")
    args = parser.parse_args(argv)

    try:
        data = waveform.read(args.file, required=("frequency",) + NAMES, min_rows=2)
        matrix = [data[name] for name in NAMES]
        if not all(np.iscomplexobj(values) for values in matrix):
            raise MeasureError(f"{args.file}: S-parameters must be complex (two columns each)")
        figures = measure(data["frequency"], *matrix, band=args.band, span=args.span)
        if args.touchstone:
            write_touchstone(args.touchstone, data["frequency"], *matrix)
    except ValueError as error:
        print(f"sparam: error: {error}", file=sys.stderr)
        return 1

    print(f"s11 worst at {figures.s11_max_hz / 1e9:.4f} GHz over {figures.band_points} points")
    print(f"k least at {figures.k_min_hz / 1e9:.4f} GHz, largest |delta| {figures.delta_max:.4f}")
    print(f"s11_max_db = {figures.s11_max_db:.3f}")
    print(f"k_min = {figures.k_min:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
