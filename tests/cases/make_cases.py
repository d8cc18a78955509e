# Generator of the measurement test cases
#
# Running this script generates the synthetic wrdata files in this folder (p1db_cubic.txt,
# sparam_rising.txt, sparam_falling.txt and the model_gate_*.txt gate sweeps). The tests import
# the same functions to write variants.

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F0 = 2.44e9
CYCLES = 20
STEPS = 7
STEP_DB = 2.0
START = 1e-9
RS = 50.0


def write_wrdata(path, columns, digits=10):
    """Write (name, values) pairs as wrdata does with wr_singlescale and wr_vecnames."""
    width = digits + 8
    names = []
    table = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + "".join(name.ljust(width) for name in names)]
    for row in np.column_stack(table):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def cubic_a3(a1, p1db_dbm, rs=RS):
    """Cubic term that puts the exact 1 dB compression of y = a1 x - a3 x^3 at p1db_dbm."""
    amplitude_squared = 2 * rs * 10 ** (p1db_dbm / 10) * 1e-3
    return a1 * (1 - 10 ** (-1 / 20)) / (0.75 * amplitude_squared)


def cubic_gain_db(a1, a3, pin_dbm, rs=RS):
    amplitude_squared = 2 * rs * 10 ** (pin_dbm / 10) * 1e-3
    return 20 * math.log10(abs(a1 - 0.75 * a3 * amplitude_squared))


def step_amplitudes(pin_first_dbm, steps=STEPS, step_db=STEP_DB, rs=RS):
    """Open-circuit peak voltages of the source for each power step."""
    pins = pin_first_dbm + step_db * np.arange(steps)
    return np.sqrt(8 * rs * 10 ** (pins / 10) * 1e-3)


def time_grid(stop, start=START, points_per_cycle=24, seed=1):
    # Jitter the step by 30 % and keep the step edges, as ngspice keeps its breakpoints.
    rng = np.random.default_rng(seed)
    period = 1 / F0
    step = period / points_per_cycle
    count = int(stop / step * 1.5) + 10
    times = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.7, 1.3, count))))
    edges = start + np.arange(STEPS + 1) * CYCLES * period
    times = np.union1d(times[times < stop], np.concatenate(([0.0, start], edges[edges <= stop], [stop])))
    return times[times <= stop]


def cubic_transient(path, a1, a3, pin_first_dbm, step_db=STEP_DB, steps=STEPS, start=START, offset=0.9, digits=6,
                    seed=1):
    """Stepped carrier into a matched cubic stage, vout = offset + a1 x - a3 x^3 with x = vsrc / 2 once settled."""
    period = 1 / F0
    stop = start + steps * CYCLES * period
    time = time_grid(stop, start, seed=seed)
    index = np.clip(np.floor((time - start) / (CYCLES * period)).astype(int), 0, steps - 1)
    amplitude = step_amplitudes(pin_first_dbm, steps, step_db)[index] * (time >= start)
    source = amplitude * np.sin(2 * math.pi * F0 * (time - start) + 0.3)
    x = source / 2

    # Let the output settle after each step, with a time constant of 1.5 cycles
    since_step = time - start - index * CYCLES * period
    settling = 1 - 0.3 * np.exp(-np.maximum(since_step, 0) / (1.5 * period))
    output = offset + (a1 * x - a3 * x**3) * settling
    write_wrdata(path, [("time", time), ("vsrc", source), ("vout", output)], digits=digits)
    return time, source, output


def frequency_grid():
    coarse = np.arange(1, 201) * 0.1
    fine = np.arange(236, 253) * 0.01
    return np.unique(np.round(np.concatenate((coarse, fine)), 6)) * 1e9


def reflection(frequency, low, high):
    """Real reflection that moves linearly from low at 0.1 GHz to high at 20 GHz."""
    return low + (high - low) * (frequency - 0.1e9) / (19.9e9)


def amplifier(frequency, s11_low, s11_high, s12_low, s12_high, gain=10.0):
    """Amplifier with S22 = 0, S21 = gain and real S11, S12 that move with frequency."""
    s11 = reflection(frequency, s11_low, s11_high) * np.exp(0.4j)
    s12 = reflection(frequency, s12_low, s12_high) * np.exp(-0.2j)
    s21 = np.full_like(frequency, gain, dtype=complex)
    s22 = np.zeros_like(frequency, dtype=complex)
    return s11, s21, s12, s22


def amplifier_k(s11, s21, s12):
    """Rollett K of amplifier() in closed form, where S22 = 0 makes Delta = -S12 S21."""
    magnitude = abs(s12 * s21)
    return (1 - abs(s11) ** 2 + magnitude**2) / (2 * magnitude)


def sparam_file(path, frequency, s11, s21, s12, s22):
    write_wrdata(path, [("frequency", frequency), ("s_1_1", s11), ("s_2_1", s21),
                        ("s_1_2", s12), ("s_2_2", s22)])


SPARAM_CASES = {
    # worst S11 at the top of the band, least K at the top of the span
    "sparam_rising.txt": (0.1, 0.5, 0.01, 0.04),
    # worst S11 at the bottom of the band, least K at the bottom of the span
    "sparam_falling.txt": (0.45, 0.1, 0.035, 0.01),
}


def gate_sweep(path, a1=0.05, a3=-0.08, bias=4.5e-3, rows=None, name="id_gate", spoil=None):
    """Gate sweep of a memoryless cubic stage, id = bias + a1 v + a3 v^3, from -0.6 to 0.6 V."""
    steps = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.005), 6)[:rows]
    current = bias + a1 * steps + a3 * steps**3
    if spoil is not None:
        current[spoil] = math.nan
    write_wrdata(path, [("v-sweep", steps), (name, current)])


def main():
    print("generating p1db_cubic.txt")
    cubic_transient(HERE / "p1db_cubic.txt", 10.0, cubic_a3(10.0, -16.0), -26.0)
    for name, profile in SPARAM_CASES.items():
        print(f"generating {name}")
        frequency = frequency_grid()
        sparam_file(HERE / name, frequency, *amplifier(frequency, *profile))
    print("generating model_gate_cubic.txt and its garbled variants")
    gate_sweep(HERE / "model_gate_cubic.txt")
    gate_sweep(HERE / "model_gate_missing.txt", rows=19, name="vd_gate")
    gate_sweep(HERE / "model_gate_nan.txt", rows=19, spoil=2)
    (HERE / "model_gate_empty.txt").write_text("")
    return 0


if __name__ == "__main__":
    sys.exit(main())
