# Datasheet plots and specification table

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lna import waveform  # noqa: E402

BAND_HZ = (2.40e9, 2.48e9)
CARRIER_HZ = 2.44e9
SPARAM_SPAN_HZ = (1.0e9, 4.0e9)
HBM_WINDOW_NS = 30.0
HBM_MODES = {
    "ps": ("positive", "vss"),
    "ns": ("negative", "vss"),
    "pd": ("positive", "vdd"),
    "nd": ("negative", "vdd"),
}
RISES_NS = (2, 10)
DISCHARGE_LINE = re.compile(r"^hbm (ps|ns|pd|nd), (\d+) ns rise: pad (\S+) V, gate (\S+) V, supply (\S+) V, "
                            r"gate to drain (\S+) V, peak (\S+) A", re.MULTILINE)
PULSE_FIGURES = ("current_{polarity}_a", "pad_peak_{polarity}_v", "gate_peak_{polarity}_v", "current_{polarity}_bound")
CONDITION_UNITS = {"vdd": "V", "temp": "C"}
FIGURE_SIZE = (6, 4)
DPI = 100
MAX_PNG_BYTES = 300_000


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    samples: int = 0
    at: dict = field(default_factory=dict)
    corners: list = field(default_factory=list)
    values: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        margins = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(margins, default=0.0)

    def worst(self, values):
        return min(values, key=lambda pair: self.margin(pair[0])) if values else None


# Configuration and values

def load_config(path, seen=()):
    """Read a signoff configuration and the files it includes, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration not found")
    if path.resolve() in seen:
        raise DatasheetError(f"{path}: included twice")
    with open(path, "rb") as stream:
        try:
            data = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: cannot read ({error})") from None

    included = data.get("include", [])
    corners, specs = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = load_config(ROOT / name, (*seen, path.resolve()))
        corners += more_corners
        specs += more_specs
    return corners + [corner["name"] for corner in data.get("corner", [])], specs + data.get("spec", [])


def make_rows(specs):
    rows = []
    for spec in specs:
        rows.append(Row(
            name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""), min=spec.get("min"),
            max=spec.get("max"), stretch=spec.get("stretch", False), samples=spec.get("samples", 0),
            at=spec.get("at", {}), corners=spec.get("corners", []),
        ))
    return rows


def read_values(path):
    """Values of values.csv as {row: [(value, where)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; the sign-off run did not write its values")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        wanted = {"row", "where", "value", "unit"}
        if not reader.fieldnames or not wanted <= set(reader.fieldnames):
            raise DatasheetError(f"{path}:1: header {reader.fieldnames} lacks {sorted(wanted)}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {line['value']} is not finite")
            values.setdefault(line["row"], []).append((value, line["where"]))
    return values


def attach_values(rows, values, path):
    names = {row.name for row in rows}
    strays = sorted(set(values) - names)
    if strays:
        raise DatasheetError(f"{path}: rows {', '.join(strays)} are in no configuration read")
    for row in rows:
        row.values = values.get(row.name, [])


# Table

def base_corner(where):
    return where.split()[0]


def place(where):
    """'slow_hot sample 7' as 'slow_hot, sample 7' and 'tt vdd=1.98 temp=125' as 'tt, vdd=1.98, temp=125'."""
    corner, *rest = where.split()
    words = []
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            word = f"sample {rest.pop(0)}"
        words.append(word)
    return ", ".join([corner, *words])


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}"
    if row.min is not None:
        return f"at least {number(row.min)}"
    if row.max is not None:
        return f"at most {number(row.max)}"
    return "none"


def condition_text(row):
    words = ["stretch"] if row.stretch else []
    for name, value in row.at.items():
        text = ", ".join(map(str, value)) if isinstance(value, list) else str(value)
        words.append(f"{name} = {text} {CONDITION_UNITS.get(name, '')}".strip())
    if row.samples:
        words.append(f"{row.samples} mismatch samples")
    if row.corners:
        words.append(f"{', '.join(row.corners)} only")
    return "; ".join(words)


def table_lines(rows, runs):
    header = ["Row", "Limit", "Unit", "Typical (tt)", "Worst", "Worst at", "Source", "Conditions"]
    lines = [
        ".. Generated by scripts/datasheet.py from the sign-off run; do not edit by hand.",
        "",
        f".. list-table:: Rows of the sign-off runs in {' and '.join(map(str, runs))}",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + [row_cells(row) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def row_cells(row):
    tag = "model" if row.bench == "model" else "extracted"
    if not row.values:
        return [row.name, limit_text(row), row.unit, "not measured", "not measured", "", tag, condition_text(row)]
    typical = row.worst([pair for pair in row.values if base_corner(pair[1]) == "tt"])
    worst = row.worst(row.values)
    return [
        row.name, limit_text(row), row.unit, number(typical[0]) if typical else "not run at tt",
        number(worst[0]), place(worst[1]), tag, condition_text(row),
    ]


# Table of modes

MODES = (
    ("default", {"gain": "gain", "nf": "noise_figure", "s11": "s11", "p1db": ("p1db", "p1db_model"),
                 "iip3": ("iip3_transistor", "iip3_model"), "power": ("supply_power", "supply_power_mismatch")}),
    ("low gain", {"gain": ("gain", "lowgain_step"), "nf": "lowgain_nf", "s11": "lowgain_s11",
                  "p1db": ("lowgain_p1db", "lowgain_p1db_model"), "iip3": (None, "lowgain_iip3_model"),
                  "power": "lowgain_power"}),
    ("low power", {"gain": "lowpower_gain", "nf": "lowpower_nf", "s11": "lowpower_s11",
                   "p1db": (None, "lowpower_p1db_model"), "iip3": (None, "lowpower_iip3_model"),
                   "power": "lowpower_power"}),
)
MODE_COLUMNS = (("gain", "Gain", "dB"), ("nf", "NF", "dB"), ("s11", "S11", "dB"), ("p1db", "Input P1dB", "dBm"),
                ("iip3", "IIP3", "dBm"), ("power", "Power", "mW"))


def by_name(rows, name):
    row = next((row for row in rows if row.name == name), None)
    if row is None:
        raise DatasheetError(f"the table of modes reads row {name}, which no configuration holds")
    return row


def mode_cell(rows, source, typical):
    """Text of one cell: the tt figure, or the worst over the corners with its corner, and its source."""
    if isinstance(source, str):
        row = by_name(rows, source)
        pairs = [pair for pair in row.values if base_corner(pair[1]) == "tt"] if typical else row.values
        pick = row.worst(pairs)
        tag = "model" if row.bench == "model" else "extracted"
        if pick is None:
            return "not measured"
        # the mode's own pin is named by the table's line, so it is left out of the place
        where = " ".join(word for word in pick[1].split() if not word.startswith(("lowgain=", "lowpower=")))
        if typical and where == "tt":
            return f"{number(pick[0])} ({tag})"
        return f"{number(pick[0])} ({tag}, {place(where)})"
    if source[0] == "gain":
        # low-gain gain: the default mode's gain less the step printed in the same ac run
        gain, step = by_name(rows, source[0]), by_name(rows, source[1])
        steps = {where: value for value, where in step.values}
        pairs = [(value - steps[where], where) for value, where in gain.values if where in steps]
        if typical:
            pairs = [pair for pair in pairs if base_corner(pair[1]) == "tt"]
        if not pairs:
            return "not measured"
        pick = min(pairs)
        return f"{number(pick[0])} (extracted)" if typical else f"{number(pick[0])} (extracted, {place(pick[1])})"
    transistor, model = source
    if typical and transistor is not None:
        return mode_cell(rows, transistor, True)
    return mode_cell(rows, model, typical)


def modes_lines(rows):
    lines = [
        ".. Generated by scripts/datasheet.py from the sign-off run; do not edit by hand.",
        "",
        ".. list-table:: Modes at tt and at each figure's worst corner",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - Corner",
    ]
    lines += [f"     - {title} ({unit})" for _, title, unit in MODE_COLUMNS]
    for mode, sources in MODES:
        for typical in (True, False):
            lines.append(f"   * - {mode}" if typical else "   * -")
            lines.append(f"     - {'tt' if typical else 'worst'}")
            lines += [f"     - {mode_cell(rows, sources[key], typical)}" for key, _, _ in MODE_COLUMNS]
    return lines


# Protection tables

def discharge_peaks(run, corners):
    """Peaks of every discharge mode and rise at each corner, from the hbm bench's logs."""
    peaks = {}
    for corner in corners:
        text = run_file(run, "hbm", corner, "run.log").read_text()
        found = DISCHARGE_LINE.findall(text)
        if len(found) != len(HBM_MODES) * len(RISES_NS):
            raise DatasheetError(f"hbm at {corner}: {len(found)} discharge lines in its log, not "
                                 f"{len(HBM_MODES) * len(RISES_NS)}")
        for mode, rise, *values in found:
            try:
                peaks[(mode, int(rise), corner)] = [float(value) for value in values]
            except ValueError:
                raise DatasheetError(f"hbm at {corner}: a discharge line that is not a number") from None
    return peaks


def protection_lines(run, corners, rows):
    """Discharge peaks at both rises and the pulse rating, each corner a column."""
    names = list(corners)
    values = {(row.figure, where): value for row in rows for value, where in row.values}
    peaks = discharge_peaks(run, names)
    lines = [
        ".. Generated by scripts/datasheet.py from the sign-off run; do not edit by hand.",
        "",
        ".. list-table:: Human-body-model peaks, pad / gate (V), with the rail and M1's gate-drain in PD and ND",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - Rise",
    ]
    lines += [f"     - {name}" for name in names]
    for mode in HBM_MODES:
        for rise in RISES_NS:
            lines += [f"   * - {mode.upper()}", f"     - {rise} ns"]
            for name in names:
                pad, gate, supply, gate_drain, _ = peaks[(mode, rise, name)]
                cell = f"{pad:.2f} / {gate:.2f}"
                if mode in ("pd", "nd"):
                    cell += f"; rail {supply:.2f}, gate-drain {gate_drain:.2f}"
                lines.append(f"     - {cell}")
    lines += [
        "",
        ".. list-table:: Pulse rating: largest 50 ohm line pulse with pad and gate within 5 V",
        "   :header-rows: 1",
        "",
        "   * - Polarity",
    ]
    lines += [f"     - {name}" for name in names]
    for polarity, title in (("pos", "positive"), ("neg", "negative")):
        lines.append(f"   * - {title}")
        for name in names:
            try:
                current, pad, gate, bound = (values[(f"cdm.{figure.format(polarity=polarity)}", name)]
                                             for figure in PULSE_FIGURES)
            except KeyError as error:
                raise DatasheetError(f"cdm at {name}: no value for {error}") from None
            mark = " (bound)" if bound else ""
            lines.append(f"     - {current:.3f} A{mark}, pad {pad:.2f} V, gate {gate:.2f} V")
    return lines


# Plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size // 1000} kB, above the {MAX_PNG_BYTES // 1000} kB allowed")
    print(f"wrote {path} ({size // 1000} kB)")


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; the {bench} bench at {corner} did not write it")
    return path


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def plot_sparam(run, corners, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for corner in corners:
        path = run_file(run, "sparam", corner, "lna.s2p")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise DatasheetError(f"{path}: cannot read ({error})") from None
        if network.nports != 2:
            raise DatasheetError(f"{path}: {network.nports} ports where 2 are expected")
        shown = (network.f >= SPARAM_SPAN_HZ[0]) & (network.f <= SPARAM_SPAN_HZ[1])
        if shown.sum() < 2:
            raise DatasheetError(f"{path}: fewer than two points from 1 to 4 GHz")
        top.plot(network.f[shown] / 1e9, network.s_db[shown, 0, 0], label=corner)
        bottom.plot(network.f[shown] / 1e9, network.s_db[shown, 1, 0], label=corner)

    # mark the band
    for axes in (top, bottom):
        shade_band(axes)
        axes.grid(True, alpha=0.3)
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("S21 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(*(edge / 1e9 for edge in SPARAM_SPAN_HZ))
    top.legend(fontsize="small", ncol=2)
    save(figure, out / "datasheet_sparam.png")


def plot_noise(run, corners, limit, out):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    drawn = 0
    for corner in corners:
        path = Path(run) / "spec" / "noise" / corner / "noise_curve.txt"
        if not path.is_file() and corner != "tt":
            print(f"noise: {path} not found, {corner} left out of the plot")
            continue
        try:
            curve = waveform.read(path, required=("nf_db",))
        except waveform.WaveformError as error:
            raise DatasheetError(str(error)) from None
        axes.plot(curve[curve.scale] / 1e9, curve["nf_db"], label=corner)
        drawn += 1

    # mark the band and the limit
    shade_band(axes)
    if limit is not None:
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=1, label=f"limit {number(limit)} dB")
    axes.axvline(CARRIER_HZ / 1e9, color="0.6", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, out / "datasheet_noise.png")
    return drawn


def plot_compression(run, out):
    try:
        curve = waveform.read(run_file(run, "model", "tt", "model_curve.txt"), required=("pin_dbm", "gain_db"))
        steps = waveform.read(run_file(run, "model", "tt", "compression_steps.txt"),
                              required=("pin_dbm", "transistor_gain_db", "model_gain_db"), min_rows=1)
    except waveform.WaveformError as error:
        raise DatasheetError(str(error)) from None

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(steps["pin_dbm"], steps["transistor_gain_db"], "o-", label="transistors, power steps")
    axes.plot(curve["pin_dbm"], curve["gain_db"], "-", label="model")
    axes.plot(steps["pin_dbm"], steps["model_gain_db"], "x", color="C1", label="model at the steps")

    # draw the 1 dB line from the model's small-signal gain
    small_signal = curve["gain_db"][curve["pin_dbm"].argmin()]
    axes.axhline(small_signal - 1, color="0.3", linestyle="--", linewidth=1, label="1 dB compression")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Compression at tt", fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, out / "datasheet_compression.png")


def worst_discharge(rows):
    """The mode whose pad peak is largest, and the corner where it is."""
    peaks = {}
    for mode in HBM_MODES:
        figure = f"hbm.pad_peak_{mode}_v"
        row = next((row for row in rows if row.figure == figure), None)
        if row is None:
            raise DatasheetError(f"no row has the figure {figure}")
        if not row.values:
            raise DatasheetError(f"row {row.name} has no value in values.csv, so the worst discharge is unknown")
        peaks[mode] = max(row.values)
    mode = max(peaks, key=lambda name: peaks[name][0])
    return mode, base_corner(peaks[mode][1]), peaks[mode][0]


def plot_hbm(run, rows, out):
    mode, corner, peak = worst_discharge(rows)
    polarity, rail = HBM_MODES[mode]
    sign = 1 if polarity == "positive" else -1
    figure, panels = plt.subplots(1, len(RISES_NS), sharey=True, figsize=FIGURE_SIZE)
    for axes, rise in zip(panels, RISES_NS):
        path = run_file(run, "hbm", corner, f"hbm_{mode}_{rise}ns.txt")
        try:
            discharge = waveform.read(path, required=("pad_v", "gate_v"))
        except waveform.WaveformError as error:
            raise DatasheetError(str(error)) from None
        time_ns = discharge[discharge.scale] * 1e9
        shown = time_ns <= HBM_WINDOW_NS
        axes.plot(time_ns[shown], discharge["pad_v"][shown], label=f"pad to {rail}")
        axes.plot(time_ns[shown], discharge["gate_v"][shown], label="M1 gate to vss")
        axes.axhline(5 * sign, color="0.3", linestyle="--", linewidth=1, label="5 V window")
        axes.set_title(f"{rise} ns rise", fontsize="medium")
        axes.set_xlabel("Time (ns)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend(fontsize="small")
    figure.suptitle(f"2 kV {polarity} to {rail} ({mode.upper()}) at {corner}, pad peak {peak:.3g} V", fontsize="medium")
    save(figure, out / "datasheet_hbm.png")
    return mode, corner


# Main

def main():
    parser = argparse.ArgumentParser(description="Write the datasheet plots and table from a sign-off run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lna"), help="sign-off run of signoff/lna.toml")
    parser.add_argument("--core-run", type=Path, default=Path("build/signoff/core"), help="sign-off run of signoff/core.toml")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/lna.toml")
    parser.add_argument("--core-config", type=Path, default=ROOT / "signoff/core.toml")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    try:
        # read the rows and their values
        corners, specs = load_config(args.config)
        rows = make_rows(specs)
        values_path = args.run / "spec" / "values.csv"
        attach_values(rows, read_values(values_path), values_path)
        print(f"read {len(rows)} rows from {args.config} and {values_path}")
        _, core_specs = load_config(args.core_config)
        core_rows = make_rows(core_specs)
        core_path = args.core_run / "spec" / "values.csv"
        attach_values(core_rows, read_values(core_path), core_path)
        print(f"read {len(core_rows)} rows from {args.core_config} and {core_path}")
        if not corners:
            raise DatasheetError(f"{args.config}: no corner")
        args.out.mkdir(parents=True, exist_ok=True)

        # draw the plots
        plot_sparam(args.run, corners, args.out)
        noise_row = next((row for row in rows if row.figure == "noise.nf_db"), None)
        plot_noise(args.run, corners, noise_row.max if noise_row else None, args.out)
        plot_compression(args.run, args.out)
        plot_hbm(args.run, rows, args.out)

        # write the table
        table = args.out / "datasheet_rows.rst"
        every = rows + core_rows
        table.write_text("\n".join(table_lines(every, (args.run, args.core_run))) + "\n")
        missing = sum(not row.values for row in every)
        print(f"wrote {table} ({len(every)} rows, {missing} not measured)")
        modes = args.out / "datasheet_modes.rst"
        modes.write_text("\n".join(modes_lines(rows)) + "\n")
        print(f"wrote {modes}")
        protection = args.out / "datasheet_protection.rst"
        protection.write_text("\n".join(protection_lines(args.run, corners, rows)) + "\n")
        print(f"wrote {protection}")
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
