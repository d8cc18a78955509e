# LNA behavioural model

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from lna import fingers, p1db, waveform

F0 = 2.44e9
RS = 50.0
OMEGA = 2 * math.pi * F0
BOLTZMANN = 1.380649e-23
T_SOURCE = 290.0
PAD_BIASES = (-0.3, -0.15, 0.0, 0.15, 0.3)
NOISE_SENSE_OHM = 1.0
GATE_STEP = 0.01
GATE_SPAN = 0.6
FIT_WINDOW = 0.35
FIT_RESIDUAL_LIMIT = 0.03
DRIVE_SMALL = 1e-3
DRIVE_STEP = 0.025
DRIVE_STEPS = 32
DRIVE_CYCLES = 10
DRIVE_WINDOW = 5
DRIVE_MAX_STEP = 10e-12
CYCLE_POINTS = 256
DAMPING = 0.25
CURVE_PINS = np.arange(-30.0, 0.0 + 0.25, 0.5)
MODES = {"default": (0, 0), "lowgain": (1, 0), "lowpower": (0, 1)}
WORKERS = 3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ModelError(ValueError):
    pass


# Netlist reading

def spice_number(token):
    try:
        return fingers.number(token.strip())
    except ValueError:
        raise ModelError(f"'{token}' is not a SPICE number") from None


@dataclass
class Element:
    name: str
    nodes: list
    rest: list

    def line(self, nodes, tag="m"):
        return " ".join([f"{self.name}_{tag}", *nodes, *self.rest])


def read_top(path, subckt="lna_top"):
    """Element lines of one subcircuit, by lower-case instance name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    elements = {}
    inside = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            inside = tokens[1] == subckt
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if not inside or tokens[0].startswith("."):
            continue
        if line.startswith("+"):
            raise ModelError(f"{path}:{number}: continuation lines are not read")
        name = tokens[0]
        if name[0] in "rcl":
            elements[name] = Element(name, tokens[1:3], tokens[3:])
        elif name[0] == "x":
            pins = [token for token in tokens[1:] if "=" not in token]
            elements[name] = Element(name, pins[:-1], [pins[-1]] + [t for t in tokens[1:] if "=" in t])
    if not elements:
        raise ModelError(f"{path}: no subcircuit {subckt}")
    return elements


def element(elements, name, source):
    if name not in elements:
        raise ModelError(f"{source}: no element {name} in lna_top")
    return elements[name]


# Block decks

def powered_die(tag, gate, drain, source_line):
    # The pad pin is grounded, as Lsh holds it at 0 V in use.
    return f"""xdie_{tag} 0 g_{tag} s_{tag} d_{tag} vb_{tag} ir_{tag} en lowgain lowpower nw_{tag} vdd 0 lna_die
xiref_{tag} ir_{tag} vdd iref_source
{gate}
{drain}
{source_line}
"""


def mode_pins(mode):
    """Deck lines that hold the mode pins at the levels of one mode."""
    if mode not in MODES:
        raise ModelError(f"unknown mode '{mode}'; the modes are {', '.join(MODES)}")
    lowgain, lowpower = MODES[mode]
    return ["* mode pins", f".param lowgain={lowgain} lowpower={lowpower}",
            "vlowgain lowgain 0 {lowgain*vdd}", "vlowpower lowpower 0 {lowpower*vdd}", ""]


def blocks_deck(header, netlist, bench_parts, top, mode="default"):
    lines = [f"lna model block simulations, {mode} mode", ".option num_threads=1",
             f".include {header}", f".include {netlist}", f".include {bench_parts}", ""]

    # Bias pad of the unpowered die
    lines.append("* pad admittance, unpowered die at each pad bias")
    for index, bias in enumerate(PAD_BIASES):
        lines.append(f"xpad{index} pad{index} 0 0 0 0 0 0 0 0 nwpad{index} 0 0 lna_die")
        lines.append(f"vpad{index} pad{index} 0 dc {bias} ac 1")

    # Supplies
    lines += ["", "* supplies", "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vddm vddm 0 {vdd}", ""]
    lines += mode_pins(mode)

    # Small signal of the core
    # Ls drops 0.3 mV at the bias current, so the source is grounded here to read the pins one at a time.
    lines.append("* admittances of the gate, source and drain pins, each excited alone")
    lines.append(powered_die("a", "bgate_a gx_a 0 v = v(vb_a)\nvgac_a g_a gx_a dc 0 ac 1", "vd_a d_a 0 dc {vdd}",
                             "vs_a s_a 0 dc 0"))
    lines.append(powered_die("b", "bgate_b gx_b 0 v = v(vb_b)\nvgac_b g_b gx_b dc 0", "vd_b d_b 0 dc {vdd} ac 1",
                             "vs_b s_b 0 dc 0"))
    lines.append(powered_die("c", "bgate_c gx_c 0 v = v(vb_c)\nvgac_c g_c gx_c dc 0", "vd_c d_c 0 dc {vdd}",
                             "vs_c s_c 0 dc 0 ac 1"))

    # Drain noise with the gate and source shorted at f0, read across a noiseless 1 ohm
    # The gate takes its bias through 1 Mohm and a 1 F short, so the bias node's own noise stays out.
    lines.append("* drain noise current, gate and source shorted")
    lines.append(powered_die("n", "rgb_n vb_n g_n 1meg noisy=0\ncgs_n g_n 0 1",
                             f"vd_n dsup_n 0 dc {{vdd}}\nrsense_n dsup_n d_n {NOISE_SENSE_OHM:g} noisy=0",
                             "vs_n s_n 0 dc 0 ac 1"))

    # Passives as placed in lna_top
    lines.append("* coils, gate resistance, lna_passives ports and mixer input")
    for name in ("xlsh", "xlg", "xls", "xld"):
        lines.append(element(top, name, "lna_top").line([f"t_{name}", "0"]))
        lines.append(f"v_{name} t_{name} 0 dc 0 ac 1")
    poly = element(top, "xrgate_poly", "lna_top")
    metal = element(top, "rgate_metal", "lna_top")
    rename = {poly.nodes[0]: "t_rgate", poly.nodes[1]: "m_rgate", metal.nodes[1]: "0"}
    lines.append(poly.line([rename[node] for node in poly.nodes]))
    lines.append(metal.line([rename.get(node, node) for node in metal.nodes]))
    lines.append("v_rgate t_rgate 0 dc 0 ac 1")
    passives = element(top, "xpass", "lna_top")
    for port, position in (("cblk", 0), ("cex", 2), ("rbias", 3), ("tank", 4)):
        pins = ["0"] * 7
        pins[position] = f"t_{port}"
        lines.append(f"xpass_{port} {' '.join(pins)} lna_passives")
        lines.append(f"v_{port} t_{port} 0 dc 0 ac 1")
    lines.append("xmix_m t_mix vddm mixer_load")
    lines.append("v_mix t_mix 0 dc {vdd} ac 1")

    ports = ["xlsh", "xlg", "xls", "xld", "rgate", "cblk", "cex", "rbias", "tank", "mix"]
    admittances = "\n".join(f"let y_{port} = -i(v_{port})" for port in ports)
    pads = "\n".join(f"let y_pad{index} = -i(vpad{index})" for index in range(len(PAD_BIASES)))
    saved = " ".join([f"y_pad{index}" for index in range(len(PAD_BIASES))] + [f"y_{port}" for port in ports]
                     + ["y_gg", "y_sg", "y_dg", "y_gs", "y_ss", "y_ds", "y_dd", "h_mix"])
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              "* bias point", "op",
              "let vg_v = v(g_a)", "let id_a = -i(vd_a)", "let vcas_v = v(xdie_a.vcas)",
              "echo \"op vg_v = $&vg_v\"", "echo \"op id_a = $&id_a\"", "echo \"op vcas_v = $&vcas_v\"",
              "", "* admittances at f0 and its harmonics", f"ac lin 3 {F0:.10g} {3 * F0:.10g}", pads, admittances,
              "let y_gg = -i(vgac_a)", "let y_sg = -i(vs_a)", "let y_dg = -i(vd_a)",
              "let y_gs = -i(vgac_c)", "let y_ss = -i(vs_c)", "let y_ds = -i(vd_c)", "let y_dd = -i(vd_b)", "let h_mix = v(xmix_m.gp)",
              f"wrdata model_ac.txt {saved}",
              "", "* drain noise at f0", f"noise v(dsup_n, d_n) vs_n lin 1 {F0:.10g} {F0:.10g} 1",
              "setplot noise1", "wrdata model_noise.txt onoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines)


def drain_deck(header, netlist, bench_parts, top, mode="default"):
    ls = element(top, "xls", "lna_top")
    stop = ((DRIVE_STEPS + 1) * DRIVE_CYCLES + 0.1) / F0
    level = f"floor(time * {F0:.10g} / {DRIVE_CYCLES})"
    amplitude = f"({level} < 1 ? {DRIVE_SMALL:g} : {DRIVE_STEP:g} * min({level}, {DRIVE_STEPS}))"
    load = "\n".join([element(top, "xld", "lna_top").line(["d_r", "vdd"], "r"),
                      element(top, "cw_d", "lna_top").line(["d_r", "0"], "r"),
                      "xpass_r 0 0 0 0 d_r vdd 0 lna_passives", "xmix_r d_r vddm mixer_load"])
    return "\n".join([
        f"lna model transconductor and its compression at f0, {mode} mode", ".option num_threads=1",
        f".include {header}", f".include {netlist}", f".include {bench_parts}", "",
        "* supplies", "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vddm vddm 0 {vdd}", "vdv dv 0 dc 0", "",
        *mode_pins(mode),
        "* input stage with its degeneration coil, gate swept at dc",
        powered_die("k", "bgate_k g_k 0 v = v(vb_k) + v(dv)", "vd_k d_k 0 dc {vdd}", ls.line(["s_k", "0"], "k")),
        "* input stage in lna_top's drain load, gate stepped in amplitude at f0",
        "* The gate-source swing is held sinusoidal, because the 2 f0 swing of the source pin depends on the",
        "* whole input network, which the model folds back itself.",
        powered_die("r", f"bgate_r g_r 0 v = v(vb_r) + {amplitude} * sin({2 * math.pi * F0:.10g} * time)",
                    load, "vs_r s_r 0 dc 0"),
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        "* gate sweep at vdd", f"dc vdv {-GATE_SPAN} {GATE_SPAN + GATE_STEP / 2} {GATE_STEP}",
        "let id_gate = -i(vd_k)", "wrdata model_gate.txt id_gate",
        "* amplitude steps", f"tran {DRIVE_MAX_STEP:g} {stop:.6e} 0 {DRIVE_MAX_STEP:g}",
        "let vgs_r = v(g_r) - v(s_r)", "let vd_r = v(d_r)", "wrdata model_drive.txt vgs_r vd_r",
        ".endc", ".end", ""])


def transient_deck(header, netlist, bench, root):
    """The p1db bench with the corner's header and netlist, absolute includes and $ROOT set as signoff sets it."""
    text = Path(bench).read_text().splitlines()
    lines = [text[0], f".include {header}", f".include {netlist}"]
    for line in text[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {Path(root, match.group(1)).resolve()}"
        lines.append(line.replace("$ROOT", str(Path(root).resolve())))
    return "\n".join(lines) + "\n"


def transient_parameters(bench):
    text = "\n".join(line for line in Path(bench).read_text().splitlines() if line.lower().startswith(".param"))
    values = {}
    for name in ("f0", "t0", "cycles", "steps", "stepdb", "pin0"):
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+[a-zA-Z]*)", text)
        if not match:
            raise ModelError(f"{bench}: no parameter {name}")
        values[name] = spice_number(match.group(1))
    return values


def run_deck(directory, name, text, mode="default"):
    deck = Path(directory, name + ".sp")
    deck.write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(directory, name + ".log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    label = name if mode == "default" else f"{mode}/{name}"
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise ModelError(f"{label}: ngspice failed ({detail}); see {label}.log")
    print(f"{label}: simulated in {time.monotonic() - started:.1f} s", flush=True)
    return log


def operating_point(log):
    values = dict(re.findall(r"^op (\w+) = (\S+)$", log, re.MULTILINE))
    try:
        return {name: float(values[name]) for name in ("vg_v", "id_a", "vcas_v")}
    except (KeyError, ValueError):
        raise ModelError("blocks: operating point not printed") from None


def run_decks(folders, decks, workers=WORKERS):
    """Logs of (mode, name) decks, run in the order given, several at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(mode, name): pool.submit(run_deck, folders[mode], name, text, mode) for mode, name, text in decks}
        return {key: future.result() for key, future in futures.items()}


def describe(p, bias, prefix=""):
    print(f"{prefix}bias: vg {bias['vg_v']:.4f} V, id {bias['id_a'] * 1e3:.3f} mA, vcas {bias['vcas_v']:.4f} V")
    print(f"{prefix}transconductor: a1 {p.a1:.5g} S, a2 {p.polynomial[2]:.5g} A/V^2, a3 {p.a3:.5g} A/V^3, "
          f"a5 {p.a5:.5g} A/V^5")
    print(f"{prefix}pad C(V): {p.pad_capacitance[0] * 1e15:.2f} + {p.pad_capacitance[1] * 1e15:.2f} V "
          f"+ {p.pad_capacitance[2] * 1e15:.2f} V^2 fF")
    print(f"{prefix}Cgs {p.y_core[0, 0, 0].imag / OMEGA * 1e15:.1f} fF, gate resistance {p.r_gate[0]:.3f} ohm, "
          f"drain |Z| {abs(p.z_drain):.1f} ohm at {math.degrees(np.angle(p.z_drain)):.1f} deg, "
          f"mixer |H| {abs(p.h_mix):.4f}, gm at f0 {abs(p.y_drain_core[0, 0]) * 1e3:.2f} mS at "
          f"{math.degrees(np.angle(p.y_drain_core[0, 0])):.1f} deg")
    try:
        alone = f"P1dB {p1db_amplitude(p.a1, p.a3, p.a5):.3f} V"
    except ModelError:
        alone = "no 1 dB compression from a1, a3 and a5 alone"
    print(f"{prefix}transconductor alone, in gate swing: IIP3 {iip3_amplitude(p.a1, p.a3):.3f} V, {alone}")
    print(f"{prefix}real part of the input, gm Ls / Ct: "
          f"{p.a1 * (1 / p.y_ls[0]).imag / OMEGA / ((p.y_core[0, 0, 0] + p.y_cex[0]).imag / OMEGA):.1f} ohm")


# Block results

def read_block(path, vectors, min_rows=1):
    try:
        data = waveform.read(path, required=vectors, min_rows=min_rows)
    except waveform.WaveformError as error:
        raise ModelError(f"block simulation: {error}") from None
    for name in vectors:
        if not np.all(np.isfinite(data[name])):
            raise ModelError(f"block simulation: {path}: vector {name} is not finite")
    return data


def fit_capacitance(biases, admittances):
    """Pad capacitance C(V) = c0 + c1 V + c2 V^2, from Im(Y)/omega at each bias."""
    capacitance = np.imag(admittances) / OMEGA
    if np.any(capacitance <= 0):
        raise ModelError(f"pad capacitance not positive at every bias: {capacitance}")
    coefficients = np.polynomial.polynomial.polyfit(biases, capacitance, 2)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(biases, coefficients) - capacitance))
    if residual > 0.05 * capacitance.mean():
        raise ModelError(f"pad capacitance does not fit a quadratic in pad voltage (residual {residual:.3g} F)")
    return coefficients


def fit_transconductor(dv, current, window=FIT_WINDOW):
    """Fifth-order fit of the drain current about the bias, id = sum a_k v^k, k = 0 to 5."""
    dv = np.asarray(dv, dtype=float)
    current = np.asarray(current, dtype=float)
    if dv.size < 11 or not (dv.min() <= -window and dv.max() >= window):
        raise ModelError(f"gate sweep covers {dv.min():g} to {dv.max():g} V, the fit needs +-{window:g} V")
    inside = np.abs(dv) <= window + 1e-12
    coefficients = np.polynomial.polynomial.polyfit(dv[inside], current[inside], 5)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(dv[inside], coefficients) - current[inside]))
    span = np.ptp(current[inside])
    if residual > FIT_RESIDUAL_LIMIT * span:
        raise ModelError(f"transconductor fit residual {residual:.3g} A is over {FIT_RESIDUAL_LIMIT:g} of its span")
    if not coefficients[1] > 0:
        raise ModelError(f"transconductor a1 = {coefficients[1]:g} S is not positive")
    return coefficients


class Stage:
    """Drain swing over gate-source swing at f0, against its small-signal value, by gate-source amplitude."""

    def __init__(self, vgs, drain):
        vgs = np.asarray(vgs, dtype=float)
        gain = np.asarray(drain, dtype=float) / vgs
        if np.any(np.diff(vgs) <= 0):
            raise ModelError(f"drive steps do not rise in gate-source swing: {np.round(vgs, 4)}")
        if not np.all(gain > 0):
            raise ModelError(f"drive steps give no drain swing: {np.round(gain, 4)}")
        self.vgs = vgs
        self.ratio = gain / gain[0]

    def covers(self, vgs_amp):
        return vgs_amp <= self.vgs[-1]

    def __call__(self, vgs_amp):
        # Hold the last step beyond the table, so the curve stays bounded; covers() tells the points apart.
        return float(np.interp(vgs_amp, self.vgs, self.ratio))


def drive_steps(directory):
    """Gate-source and drain amplitudes at f0 over the last cycles of each drive step."""
    data = read_block(Path(directory, "model_drive.txt"), ["vgs_r", "vd_r"], min_rows=100)
    time = data.vectors[data.scale]
    vgs, drain = [], []
    for index in range(DRIVE_STEPS + 1):
        stop = (index + 1) * DRIVE_CYCLES / F0
        window = (stop - DRIVE_WINDOW / F0, stop)
        try:
            vgs.append(p1db.fundamental(time, data["vgs_r"], F0, *window, label=f"drive step {index} vgs"))
            drain.append(p1db.fundamental(time, data["vd_r"], F0, *window, label=f"drive step {index} drain"))
        except p1db.MeasureError as error:
            raise ModelError(f"model_drive.txt: {error}") from None
    return np.array(vgs), np.array(drain)


# Nonlinear describing functions

def transconductance(a1, a3, a5, amplitude):
    """Fundamental current over amplitude of a1 v + a3 v^3 + a5 v^5 under v = A cos(wt)."""
    return a1 + 0.75 * a3 * amplitude**2 + 0.625 * a5 * amplitude**4


def pad_capacitance(coefficients, amplitude):
    """Fundamental charge over amplitude of C(V) = c0 + c1 V + c2 V^2; the even term gives none."""
    return coefficients[0] + 0.25 * coefficients[2] * amplitude**2


def p1db_amplitude(a1, a3, a5=0.0):
    """Input amplitude at which the fundamental transconductance falls 1 dB."""
    target = a1 * 10 ** (-1 / 20)

    def excess(amplitude):
        return transconductance(a1, a3, a5, amplitude) - target

    high = 1e-3
    while excess(high) > 0:
        high *= 1.5
        if high > 1e3:
            raise ModelError(f"no 1 dB compression for a1 = {a1:g}, a3 = {a3:g}, a5 = {a5:g}")
    return optimize.brentq(excess, 0.0, high, xtol=1e-9 * high)


def two_tone_iip3(transfer, tones):
    """IIP3 amplitude of a memoryless transfer from two tones (frequency, amplitude), order-free."""
    (f1, amp1), (f2, amp2) = sorted(tones)
    if f1 == f2 or amp1 <= 0 or amp2 <= 0:
        raise ModelError("two tones need distinct frequencies and positive amplitudes")

    # Place both tones on the harmonics of their common base frequency
    hertz = [round(f1), round(f2)]
    base = math.gcd(*hertz)
    bins = [frequency // base for frequency in hertz]
    if any(abs(b * base - f) > 1e-6 * f for b, f in zip(bins, (f1, f2))):
        raise ModelError("tone frequencies must be whole hertz")
    if bins[1] > 1e6:
        raise ModelError(f"tones {f1:g} and {f2:g} Hz share too long a period")
    points = 2 ** math.ceil(math.log2(12 * bins[1]))
    phase = 2 * math.pi * np.arange(points) / points
    output = transfer(amp1 * np.cos(bins[0] * phase) + amp2 * np.cos(bins[1] * phase))

    # Project onto each line
    def line(multiple):
        return abs(2.0 / points * np.sum(output * np.exp(-1j * multiple * phase)))

    fund1, fund2 = line(bins[0]), line(bins[1])
    low, high = line(2 * bins[0] - bins[1]), line(2 * bins[1] - bins[0])
    if min(low, high) <= 1e-12 * max(fund1, fund2):
        raise ModelError("no third-order product; the transfer is linear")
    lower, upper = intercept_sides(amp1, amp2, fund1, fund2, low, high)
    return math.sqrt(lower * upper)


def intercept_sides(amp1, amp2, fund1, fund2, low, high):
    """IIP3 amplitudes of the lower (2 f1 - f2) and upper (2 f2 - f1) products, from the lines of both tones.

    A cubic gives a fundamental of a1 A1 and a lower product of 3/4 a3 A1^2 A2, so each side's
    intercept squared is A1 A2 times its own fundamental over its product, for unequal tones too.
    """
    lines = (amp1, amp2, fund1, fund2, low, high)
    if not all(np.isfinite(lines)) or min(lines) <= 0:
        raise ModelError(f"two-tone lines must be positive and finite: {lines}")
    return math.sqrt(amp1 * amp2 * fund1 / low), math.sqrt(amp1 * amp2 * fund2 / high)


def iip3_amplitude(a1, a3):
    return math.sqrt(4 / 3 * abs(a1 / a3))


def dbm(source_peak, rs=RS):
    return 10 * math.log10(source_peak**2 / (8 * rs) / 1e-3)


def source_peak(pin_dbm, rs=RS):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10))


# Cascade

@dataclass
class Parameters:
    polynomial: np.ndarray
    gate_sweep: tuple
    stage: Stage
    vdd: float
    pad_capacitance: np.ndarray
    pad_conductance: np.ndarray
    y_lsh: np.ndarray
    y_lg: np.ndarray
    y_ls: np.ndarray
    y_cblk: np.ndarray
    y_cex: np.ndarray
    y_rbias: np.ndarray
    r_gate: np.ndarray
    y_core: np.ndarray
    y_drain_core: np.ndarray
    c_pad_wire: float
    c_a_wire: float
    c_gate_wire: float
    c_source_wire: float
    z_drain: complex
    h_mix: complex
    y_tank: complex
    y_xld: complex
    y_mix: complex
    drain_noise: float
    temperature: float

    @property
    def a1(self):
        return self.polynomial[1]

    @property
    def a3(self):
        return self.polynomial[3]

    @property
    def a5(self):
        return self.polynomial[5]


@dataclass
class Point:
    pin_dbm: float
    gain_db: float
    vgs: float
    pad: float
    drain: float
    inside: bool


class Model:
    def __init__(self, parameters):
        self.p = parameters

    def input_network(self, compression, pad_c, drive, injection=0.0, harmonic=0, pad_injection=0.0, extra=None):
        """Node voltages (pad, a, gate_in, g, s) and drain current at f0 (harmonic 0) or 2 f0 (harmonic 1).

        The source drives its Norton current into the pad, the channel current that compression removes
        stays in the source pin, injection is a further channel current from the drain into s, and
        pad_injection a current into the pad from the clamp's nonlinear charge. extra holds further
        currents into the five nodes, for the noise sources.
        """
        p = self.p
        k = harmonic
        j = 1j * OMEGA * (k + 1)
        y = np.zeros((5, 5), dtype=complex)

        def branch(m, n, admittance):
            y[m, m] += admittance
            if n is not None:
                y[n, n] += admittance
                y[m, n] -= admittance
                y[n, m] -= admittance

        pad, a, gate_in, g, s = range(5)
        branch(pad, None, 1 / RS + p.y_lsh[k] + p.pad_conductance[k] + j * (pad_c + p.c_pad_wire))
        branch(pad, a, p.y_lg[k])
        branch(a, None, j * p.c_a_wire)
        branch(a, gate_in, p.y_cblk[k])
        branch(gate_in, None, j * p.c_gate_wire + p.y_rbias[k])
        branch(gate_in, s, p.y_cex[k])
        branch(gate_in, g, 1 / p.r_gate[k])
        branch(s, None, p.y_ls[k] + j * p.c_source_wire)

        # Stamp the die
        core = p.y_core[k].copy()
        core[1] += (1 - compression) * p.y_drain_core[k]
        y[np.ix_([g, s], [g, s])] += core
        current = np.zeros(5, dtype=complex)
        current[pad] = drive + pad_injection
        current[s] = injection
        if extra is not None:
            current += extra
        nodes = np.linalg.solve(y, current)
        drain = compression * p.y_drain_core[k] @ nodes[[g, s]] + injection
        return nodes, drain

    def small_signal(self):
        nodes, drain = self.input_network(1.0, self.p.pad_capacitance[0], 1 / RS)
        return nodes[3] - nodes[4], drain * self.p.z_drain * self.p.h_mix

    def gain_db(self):
        _, out = self.small_signal()
        return 20 * math.log10(abs(out) * 2)

    def noise_figure_db(self):
        """F from each thermal source's drain current against the source's own, at f0.

        Every passive adds 4kT Re(Y) at the corner's temperature, the source resistor is at 290 K, and the
        die adds the drain noise current measured with its gate and source shorted.
        """
        p = self.p
        kt = 4 * BOLTZMANN * p.temperature
        pad, a, gate_in, g, s = range(5)

        def drain_current(plus=None, minus=None, injection=0.0):
            extra = np.zeros(5, dtype=complex)
            if plus is not None:
                extra[plus] += 1
            if minus is not None:
                extra[minus] -= 1
            return self.input_network(1.0, p.pad_capacitance[0], 0.0, injection, extra=extra)[1]

        load = p.y_tank + p.y_xld + p.y_mix
        sources = {
            "Lsh and clamp": (kt * (p.y_lsh[0].real + p.pad_conductance[0]), drain_current(pad)),
            "Lg": (kt * p.y_lg[0].real, drain_current(pad, a)),
            "Cblk": (kt * p.y_cblk[0].real, drain_current(a, gate_in)),
            "Rbias": (kt * p.y_rbias[0].real, drain_current(gate_in)),
            "Cex": (kt * p.y_cex[0].real, drain_current(gate_in, s)),
            "gate resistance": (kt / p.r_gate[0], drain_current(gate_in, g)),
            "Ls": (kt * p.y_ls[0].real, drain_current(s)),
            "die": (p.drain_noise, drain_current(injection=1.0)),
            "load": (kt * load.real, 1.0),
        }
        source = 4 * BOLTZMANN * T_SOURCE / RS * abs(drain_current(pad)) ** 2
        shares = {name: density * abs(transfer) ** 2 / source for name, (density, transfer) in sources.items()}
        if any(share < 0 for share in shares.values()):
            raise ModelError(f"negative noise share: {shares}")
        return 10 * math.log10(1 + sum(shares.values())), shares

    def fundamental_gm(self, vgs_amp):
        """Fundamental drain current over gate-source amplitude."""
        return self.p.a1 * self.p.stage(vgs_amp)

    def second_order(self, vgs_amp):
        """Mixing gain a2 and 2 f0 current a2 / 2 of the swept stage, as describing functions of the swing.

        The first harmonic of the swept gm over 2 A, and the second harmonic of the swept current over A^2,
        both fall from a2 and a2 / 2 as the swing reaches the curve's bends.
        """
        p = self.p
        if vgs_amp < 1e-6:
            return p.polynomial[2], p.polynomial[2] / 2
        gates, current = p.gate_sweep
        phase = 2 * math.pi * (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS
        swing = min(vgs_amp, gates[-1]) * np.cos(phase)
        slope = np.interp(swing, gates, np.gradient(current, gates))
        mixing = 2.0 / CYCLE_POINTS * np.sum(slope * np.cos(phase)) / (2 * vgs_amp)
        second = 2.0 / CYCLE_POINTS * np.sum(np.interp(swing, gates, current) * np.cos(2 * phase)) / vgs_amp**2
        return mixing, second

    def evaluate(self, pin_dbm, iterations=1000):
        """Large-signal fundamental by fixed-point iteration on the gate, pad and drain amplitudes."""
        p = self.p
        peak = source_peak(pin_dbm)
        vgs_amp, pad_amp, drain_amp = 0.0, 0.0, 0.0
        vgs, held, second, pad, pad_second = 0j, 0j, 0j, 0j, 0j
        c1 = p.pad_capacitance[1]
        for _ in range(iterations):
            # Fold the second harmonic back through a2 and the clamp's c1
            compression = self.fundamental_gm(vgs_amp) / p.a1
            mixing, square = self.second_order(vgs_amp)
            folded = mixing * np.conj(held) * second
            pad_folded = -1j * OMEGA * c1 / 2 * np.conj(pad) * pad_second
            nodes, drain = self.input_network(compression, pad_capacitance(p.pad_capacitance, pad_amp),
                                              peak / RS, folded, pad_injection=pad_folded)
            vgs, pad = nodes[3] - nodes[4], nodes[0]

            # Drive 2 f0 from the squares of the gate and pad swings
            # The gate swing is held to the driven span here, so the iteration cannot run away past it; points
            # past the span are marked outside and never give the P1dB.
            held = vgs * min(1.0, p.stage.vgs[-1] / max(abs(vgs), 1e-30))
            harmonic, _ = self.input_network(1.0, p.pad_capacitance[0], 0.0, square * held**2, 1,
                                             -2j * OMEGA * c1 / 4 * pad**2)
            second, pad_second = harmonic[3] - harmonic[4], harmonic[0]

            new = (abs(vgs), abs(nodes[0]), abs(drain * p.z_drain))
            if not all(np.isfinite(new)) or new[0] > 2 * p.vdd:
                raise ModelError(f"model diverges at {pin_dbm:g} dBm (gate swing {new[0]:.3g} V)")
            if max(abs(a - b) for a, b in zip(new, (vgs_amp, pad_amp, drain_amp))) < 1e-7:
                break
            vgs_amp, pad_amp, drain_amp = (b + DAMPING * (a - b) for a, b in zip(new, (vgs_amp, pad_amp, drain_amp)))
            vgs = vgs_amp * np.exp(1j * np.angle(vgs))
        else:
            raise ModelError(f"model does not converge at {pin_dbm:g} dBm")
        out = drain_amp * abs(p.h_mix)
        inside = p.stage.covers(vgs_amp)
        return Point(pin_dbm, 20 * math.log10(out / (peak / 2)), vgs_amp, pad_amp, drain_amp, inside)

    def p1db_dbm(self):
        small = self.evaluate(-60).gain_db

        def drop(pin):
            return small - self.evaluate(pin).gain_db - 1.0

        pins = np.arange(-40.0, 10.01, 0.5)
        for before, after in zip(pins, pins[1:]):
            if drop(after) >= 0:
                pin = optimize.brentq(drop, before, after, xtol=1e-4)
                point = self.evaluate(pin)
                if not point.inside:
                    raise ModelError(f"at the model's P1dB ({pin:.2f} dBm) the gate swing {point.vgs:.3f} V leaves "
                                     f"the driven range")
                return pin
        raise ModelError("model gain never falls 1 dB below its small-signal value up to 10 dBm")

    def iip3_dbm(self):
        vgs, _ = self.small_signal()

        def transfer(v):
            return self.p.a1 * v + self.p.a3 * v**3 + self.p.a5 * v**5

        # Tones small enough that the fifth order does not bend the intercept
        amplitude = 1e-3
        gate_iip3 = two_tone_iip3(transfer, [(F0, amplitude), (F0 + 1e6, amplitude)])
        return dbm(gate_iip3 / abs(vgs))


# Parameters from the block results

def parameters(directory, top, vdd, temperature=300.15):
    ac = read_block(Path(directory, "model_ac.txt"),
                    [f"y_pad{index}" for index in range(len(PAD_BIASES))]
                    + ["y_xlsh", "y_xlg", "y_xls", "y_xld", "y_rgate", "y_cblk", "y_cex", "y_rbias", "y_tank",
                       "y_mix", "y_gg", "y_sg", "y_dg", "y_gs", "y_ss", "y_ds", "y_dd", "h_mix"])
    gate = read_block(Path(directory, "model_gate.txt"), ["id_gate"], min_rows=11)

    def value(name):
        return complex(ac[name][0])

    # The sweep runs to 3 f0, because ngspice returns a single point for "ac lin 2".
    def both(name):
        if len(ac[name]) != 3 or abs(ac.vectors[ac.scale][1] / F0 - 2) > 1e-6:
            raise ModelError(f"model_ac.txt: {name} holds {len(ac[name])} frequencies, expected f0, 2 f0 and 3 f0")
        return np.asarray(ac[name][:2], dtype=complex)

    # Drain noise of the powered die, gate and source shorted, read across 1 ohm
    noise = read_block(Path(directory, "model_noise.txt"), ["onoise_spectrum"])
    drain_noise = float(noise["onoise_spectrum"][0]) ** 2 / NOISE_SENSE_OHM**2
    if not drain_noise > 0:
        raise ModelError(f"model_noise.txt: drain noise {drain_noise:g} A^2/Hz is not positive")

    # Clamp C(V) from the unpowered pad
    pads = np.array([value(f"y_pad{index}") for index in range(len(PAD_BIASES))])
    gate_steps = gate.vectors[gate.scale]
    polynomial = fit_transconductor(gate_steps, gate["id_gate"])

    # Wire loads as lna_top places them
    wires = {name: spice_number(element(top, name, "lna_top").rest[0])
             for name in ("cw_pad", "cw_a", "cw_g", "cw_s", "cw_d")}
    if any(c <= 0 for c in wires.values()):
        raise ModelError(f"lna_top wire loads not positive: {wires}")

    result = Parameters(
        polynomial=polynomial,                                # id(vg0 + v) fit, model_gate.txt (gate sweep, Ls)
        gate_sweep=(gate_steps, gate["id_gate"]),             # swept current, model_gate.txt
        stage=Stage(*drive_steps(directory)),                 # |vd / vgs| at f0 per drive step, model_drive.txt
        vdd=vdd,                                              # corner supply, SIGNOFF_VDD
        pad_capacitance=fit_capacitance(np.array(PAD_BIASES), pads),  # Im(Ypad) / omega at each bias, quadratic
        pad_conductance=both(f"y_pad{PAD_BIASES.index(0.0)}").real,  # Re(Ypad) at 0 V
        y_lsh=both("y_xlsh"),                                # xlsh line of lna_top, coil at f0
        y_lg=both("y_xlg"),                                  # xlg line of lna_top, coil at f0
        y_ls=both("y_xls"),                                  # xls line of lna_top, coil at f0
        y_cblk=both("y_cblk"),                                # lna_passives port a, others grounded
        y_cex=both("y_cex"),                                  # lna_passives port s, others grounded
        y_rbias=both("y_rbias"),                              # lna_passives port vbias, others grounded
        r_gate=(1 / both("y_rgate")).real,                    # xrgate_poly and rgate_metal lines of lna_top, at f0
        y_core=np.moveaxis(np.array([[both("y_gg"), both("y_gs")],     # pin currents of g and s per volt
                                     [both("y_sg"), both("y_ss")]]), 2, 0),  # on g and s, drain grounded
        y_drain_core=np.array([both("y_dg"), both("y_ds")]).T,        # drain current per volt on g and s
        c_pad_wire=wires["cw_pad"],                           # cw_pad line of lna_top
        c_a_wire=wires["cw_a"],                               # cw_a line of lna_top
        c_gate_wire=wires["cw_g"],                            # cw_g line of lna_top
        c_source_wire=wires["cw_s"],                          # cw_s line of lna_top
        z_drain=1 / (value("y_tank") + value("y_xld") + 1j * OMEGA * wires["cw_d"]  # Ctank, Rdeq, Ld, cw_d,
                     + value("y_mix") + value("y_dd")),       # mixer input and M2's drain in parallel
        h_mix=value("h_mix"),                                 # v(gp) / v(in) of mixer_load at f0
        y_tank=value("y_tank"),                               # lna_passives port d, Ctank and Rdeq
        y_xld=value("y_xld"),                                 # xld line of lna_top, coil at f0
        y_mix=value("y_mix"),                                 # mixer_load input at f0
        drain_noise=drain_noise,                              # onoise^2 over 1 ohm, model_noise.txt
        temperature=temperature,                              # corner temperature, SIGNOFF_TEMP
    )
    check_ranges(result)
    return result


def check_ranges(p):
    checks = [
        ("a1", p.a1, 1e-3, 1.0, "S"),
        ("pad capacitance c0", p.pad_capacitance[0], 50e-15, 2e-12, "F"),
        ("gate resistance", p.r_gate[0], 0.5, 100.0, "ohm"),
        ("gate capacitance", p.y_core[0, 0, 0].imag / OMEGA, 50e-15, 5e-12, "F"),
        ("drain load |Z|", abs(p.z_drain), 1.0, 10e3, "ohm"),
        ("mixer transfer |H|", abs(p.h_mix), 0.1, 1.5, ""),
    ]
    for name, value, low, high, unit in checks:
        if not low <= value <= high:
            raise ModelError(f"{name} = {value:.4g} {unit} is outside {low:g} to {high:g} {unit}")


# Bench

def transistor_steps(directory, settings):
    data = read_block(Path(directory, "p1db.txt"), ["time", "vsrc", "vout"], min_rows=100)
    steps = p1db.measure_steps(data["time"], data["vsrc"], data["vout"], settings["f0"], settings["t0"],
                               int(settings["steps"]), int(settings["cycles"]))
    p1db.check_spacing(steps, settings["stepdb"])
    return steps


def write_curve(path, model):
    with open(path, "w") as handle:
        handle.write("pin_dbm pout_dbm gain_db\n")
        for pin in CURVE_PINS:
            point = model.evaluate(pin)
            handle.write(f"{pin:.1f} {pin + point.gain_db:.4f} {point.gain_db:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lna.model", description="LNA model from block simulations")
    parser.add_argument("--top", default="cells/lna_top.spice", help="netlist that places the die and passives")
    parser.add_argument("--bench-parts", default="benches/bench_parts.spice", help="mixer load and iref source")
    parser.add_argument("--p1db-bench", default="benches/p1db.sp", help="stepped transient copied at tt")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1),
                        help="ngspice runs at a time")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # Read the corner
        try:
            directory = Path(os.environ["SIGNOFF_DIR"])
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            corner = os.environ["SIGNOFF_CORNER"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except (KeyError, ValueError) as error:
            raise ModelError(f"signoff environment incomplete ({error})") from None
        root = Path.cwd()
        top = read_top(args.top)

        # Simulate the blocks in each mode, and the transistors at tt
        # Each mode other than the default works in its own subfolder, so its block files keep their names.
        parts = Path(args.bench_parts).resolve()
        folders = {mode: directory if mode == "default" else directory / mode for mode in MODES}
        decks = []
        for mode, folder in folders.items():
            folder.mkdir(exist_ok=True)
            Path(folder, ".spiceinit").write_text(SPICEINIT)
            decks.append((mode, "model_drain", drain_deck(header, netlist, parts, top, mode)))
        if corner == "tt":
            settings = transient_parameters(args.p1db_bench)
            decks.append(("default", "model_p1db", transient_deck(header, netlist, args.p1db_bench, root)))
        for mode in MODES:
            decks.append((mode, "model_blocks", blocks_deck(header, netlist, parts, top, mode)))
        logs = run_decks(folders, decks, args.workers)

        # Fit and report the parameters
        models = {}
        for mode, folder in folders.items():
            p = parameters(folder, top, vdd, temperature)
            describe(p, operating_point(logs[mode, "model_blocks"]), "" if mode == "default" else f"{mode}: ")
            models[mode] = Model(p)
        model = models["default"]

        # Figures
        gain = model.gain_db()
        p1db_model = model.p1db_dbm()
        iip3 = model.iip3_dbm()
        noise, shares = model.noise_figure_db()
        print("noise shares of F - 1: " + ", ".join(f"{name} {share:.3f}" for name, share in shares.items()))
        write_curve(directory / "model_curve.txt", model)
        print(f"gain_db = {gain:.3f}")
        print(f"p1db_in_dbm = {p1db_model:.3f}")
        print(f"iip3_dbm = {iip3:.3f}")
        print(f"nf_db = {noise:.3f}")

        # Figures of the other modes
        for mode, mode_model in models.items():
            if mode == "default":
                continue
            mode_gain = mode_model.gain_db()
            mode_p1db = mode_model.p1db_dbm()
            mode_iip3 = mode_model.iip3_dbm()
            write_curve(directory / f"model_curve_{mode}.txt", mode_model)
            print(f"gain_{mode}_db = {mode_gain:.3f}")
            print(f"p1db_{mode}_dbm = {mode_p1db:.3f}")
            print(f"iip3_{mode}_dbm = {mode_iip3:.3f}")

        # Compare with the transistors at tt
        if corner == "tt":
            steps = transistor_steps(directory, settings)
            model_steps = []
            for step in steps:
                point = model.evaluate(step.pin_dbm)
                output = step.source_peak / 2 * 10 ** (point.gain_db / 20)
                model_steps.append(p1db.Step(step.index, step.source_peak, output, step.pin_dbm, point.gain_db))
            with open(directory / "compression_steps.txt", "w") as handle:
                handle.write("pin_dbm transistor_gain_db model_gain_db\n")
                for step, model_step in zip(steps, model_steps):
                    handle.write(f"{step.pin_dbm:.4f} {step.gain_db:.4f} {model_step.gain_db:.4f}\n")
            for step, model_step in zip(steps, model_steps):
                print(f"step {step.index} pin {step.pin_dbm:.2f} dBm compression transistors "
                      f"{steps[0].gain_db - step.gain_db:.3f} dB, model {model_steps[0].gain_db - model_step.gain_db:.3f} dB")
            figures = {}
            for label, series in (("model", model_steps), ("transistor", steps)):
                try:
                    figures[label] = p1db.compression(series).p1db_in_dbm
                except p1db.MeasureError as error:
                    if not str(error).startswith("undecided"):
                        raise
                    print(f"{label} P1dB not decided within the steps, so p1db_error_db is not given ({error})")
            if "model" in figures:
                print(f"p1db_model_steps_dbm = {figures['model']:.3f}")
            if "transistor" in figures:
                print(f"p1db_transistor_dbm = {figures['transistor']:.3f}")
            if len(figures) == 2:
                print(f"p1db_error_db = {abs(figures['model'] - figures['transistor']):.3f}")
    except (ModelError, p1db.MeasureError, waveform.WaveformError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"model: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
