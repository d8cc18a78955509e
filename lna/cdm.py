# Charged-device pulse rating

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lna import junctions

LIMIT_V = 5.0
LOW_A = 0.02
HIGH_A = 8.0
GRID_POINTS = 14
BISECTIONS = 6
TAIL_S = 2e-9
DELAY_S = 0.1e-9
RAMP_S = 0.125e-9
POLARITIES = {"pos": 1, "neg": -1}
SCOPE = ".xdie."
# SCR anode fingers as drawn, in um2 and um
ANODE_AREA_UM2 = 134.4
ANODE_PERIMETER_UM = 90.4
ANODE_FINGERS = 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PULSE_LINE = re.compile(r"^pulse (\w+) (\S+) pad (\S+) gate (\S+) end (\S+)$", re.MULTILINE)


class PulseError(ValueError):
    pass


# Crossing

def grid(low=LOW_A, high=HIGH_A, points=GRID_POINTS):
    """Levels in A, spaced evenly in log from low to high."""
    if not (0 < low < high) or points < 2:
        raise PulseError(f"no grid from {low} to {high} A in {points} points")
    ratio = (high / low) ** (1 / (points - 1))
    return [low * ratio**index for index in range(points)]


def passes(pad, gate, limit=LIMIT_V):
    for value in (pad, gate):
        if not math.isfinite(value) or value < 0:
            raise PulseError(f"peak {value} V is not a measured magnitude")
    return pad <= limit and gate <= limit


def bracket(points, limit=LIMIT_V):
    """(last pass, first failure) among (level, pad, gate) points, either None at the grid's ends.

    The points are taken in rising level, and the first failure ends the search, so a level that
    passes again above it is not counted.
    """
    if not points:
        raise PulseError("no pulse was measured")
    ordered = sorted(points, key=lambda point: point[0])
    levels = [point[0] for point in ordered]
    if len(set(levels)) != len(levels):
        raise PulseError("a level was measured twice")
    last_pass = None
    for point in ordered:
        if not passes(point[1], point[2], limit):
            return last_pass, point
        last_pass = point
    return last_pass, None


def midpoint(low, high):
    return math.sqrt(low * high)


# Deck

def pulse_time(width):
    return DELAY_S + width + RAMP_S + TAIL_S


def correction_lines(found):
    """Control lines that set each kit junction's series resistance and fold its sidewall into its bottom.

    The bench SCR's PNP emitter stands for the whole anode, so each kit anode finger (found by its size, as
    in the human-body-model bench) keeps its capacitance and loses its saturation currents.
    """
    lines = ["let anode_count = 0"]
    for model, device, series in found:
        lines += [
            f"let cj_old = @{model}[cj]",
            f"let cj_new = cj_old + @{model}[cjsw]*@{device}[pj]/@{device}[area]",
            f"altermod @{model}[cj] = $&cj_new",
            f"altermod @{model}[cjsw] = 0",
            f"altermod @{model}[rs] = {series:g}",
            f"let rs_now = @{model}[rs]",
            f"let cjsw_now = @{model}[cjsw]",
            f"if cj_old le 0 | rs_now ne {series:g} | cjsw_now ne 0",
            f"  echo \"ERROR: kit junction {device} was not corrected\"",
            "  quit 1",
            "end",
            f"if abs(@{device}[area] - {ANODE_AREA_UM2}) lt 0.01 & abs(@{device}[pj] - {ANODE_PERIMETER_UM}) lt 0.01",
            f"  altermod @{model}[js] = 0",
            f"  altermod @{model}[jsw] = 0",
            f"  if @{model}[js] gt 1e-27 | @{model}[jsw] gt 1e-27",
            f"    echo \"ERROR: SCR anode finger {device} kept its saturation current\"",
            "    quit 1",
            "  end",
            "  let anode_count = anode_count + 1",
            "end",
        ]
    lines += [f"if anode_count ne {ANODE_FINGERS}",
              f"  echo \"ERROR: found $&anode_count SCR anode fingers under the die, not {ANODE_FINGERS}\"",
              "  quit 1",
              "end"]
    return lines


def circuit(header, netlist, deck, root):
    """The bench circuit with the corner's header and netlist and absolute includes."""
    text = Path(deck).read_text().splitlines()
    lines = [text[0], f".include {header}", f".include {netlist}"]
    for line in text[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {Path(root, match.group(1)).resolve()}"
        lines.append(line)
    return lines


def listing_deck(circuit_lines):
    return "\n".join(circuit_lines + [".control", "listing e > listing.txt", "quit 0", ".endc", ".end"]) + "\n"


def pulse_deck(circuit_lines, found, runs, width):
    """A deck that runs each (polarity name, level) pulse and prints its two peaks."""
    stop = pulse_time(width)
    lines = circuit_lines + [".control", f"alterparam width = {width:g}"]
    for name, level in runs:
        lines += ["", f"* pulse {name} {level:.6g}",
                  f"alterparam polarity = {POLARITIES[name]}", f"alterparam level = {level:.6g}", "reset"]
        lines += correction_lines(found)
        lines += ["destroy all", f"tran 1p {stop:g} 0 2p",
                  "let tend = 0", "let pad_peak = -1", "let gate_peak = -1",
                  "let tend = time[length(time)-1]",
                  "let pad_peak = vecmax(abs(v(rfin) - v(vss)))",
                  "let gate_peak = vecmax(abs(v(xdut.g) - v(vss)))",
                  f"echo \"pulse {name} {level:.6g} pad $&pad_peak gate $&gate_peak end $&tend\""]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pulses(log, runs, width):
    """(level, pad, gate) of each run in the log, failing a run that is missing, repeated or cut short."""
    printed = {}
    for name, level, pad, gate, end in PULSE_LINE.findall(log):
        try:
            key = (name, float(level))
            values = (float(pad), float(gate), float(end))
        except ValueError:
            raise PulseError(f"unreadable pulse line for {name} {level}") from None
        if key in printed:
            raise PulseError(f"pulse {name} {level} was printed twice")
        printed[key] = values
    results = {}
    for name, level in runs:
        key = (name, float(f"{level:.6g}"))
        if key not in printed:
            raise PulseError(f"pulse {name} at {level:.6g} A printed no peaks")
        pad, gate, end = printed[key]
        if end < 0.999 * pulse_time(width):
            raise PulseError(f"pulse {name} at {level:.6g} A stopped at {end:g} s")
        passes(pad, gate)
        results[key] = (key[1], pad, gate)
    return results


def run_ngspice(directory, name, text):
    deck = Path(directory, name + ".sp")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(directory, name + ".log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise PulseError(f"{name}: ngspice failed ({detail}); see {name}.log")
    return log


# Search

class Search:
    def __init__(self, directory, circuit_lines, found, width, workers):
        self.directory = directory
        self.circuit_lines = circuit_lines
        self.found = found
        self.width = width
        self.workers = workers
        self.decks = 0

    def simulate(self, runs):
        """Peaks of each (polarity name, level) run, one deck per polarity, the polarities side by side."""
        groups = {}
        for name, level in runs:
            groups.setdefault(name, []).append((name, level))
        self.decks += 1
        results = {}

        def one(name):
            label = f"pulse_{self.decks:02d}_{name}"
            log = run_ngspice(self.directory, label, pulse_deck(self.circuit_lines, self.found, groups[name], self.width))
            return read_pulses(log, groups[name], self.width)

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            for part in pool.map(one, list(groups)):
                results.update(part)
        return results

    def rate(self):
        """For each polarity: the rated point, the bound flag (0, 'low' or 'high') and all points."""
        # climb the grid until each polarity fails
        # Levels far above the crossing are not run, because they judge nothing and the 8 A pulse can stop
        # ngspice with a time step too small.
        levels = grid()
        points = {name: [] for name in POLARITIES}
        climbing = list(POLARITIES)
        for level in levels:
            if not climbing:
                break
            measured = self.simulate([(name, level) for name in climbing])
            for name in list(climbing):
                point = measured[(name, float(f"{level:.6g}"))]
                points[name].append(point)
                if not passes(point[1], point[2]):
                    climbing.remove(name)
        for name in POLARITIES:
            print(f"cdm {name}: {len(points[name])} grid levels from {levels[0]:.3g} A, "
                  f"the grid running to {levels[-1]:.3g} A", flush=True)

        for step in range(BISECTIONS):
            runs = []
            for name in POLARITIES:
                below, above = bracket(points[name])
                if below is not None and above is not None:
                    runs.append((name, midpoint(below[0], above[0])))
            if not runs:
                break
            measured = self.simulate(runs)
            for name, level in runs:
                points[name].append(measured[(name, float(f"{level:.6g}"))])
            print(f"cdm bisection {step + 1}: " + ", ".join(f"{name} {level:.4g} A" for name, level in runs), flush=True)

        ratings = {}
        for name in POLARITIES:
            below, above = bracket(points[name])
            if below is None:
                ratings[name] = (above, "low", points[name])
            elif above is None:
                ratings[name] = (below, "high", points[name])
            else:
                ratings[name] = (below, 0, points[name])
        return ratings


def report(ratings):
    lines = []
    for name, (point, bound, points) in ratings.items():
        level, pad, gate = point
        for each in sorted(points):
            verdict = "pass" if passes(each[1], each[2]) else "fail"
            lines.append(f"cdm {name} {each[0]:.4g} A: pad {each[1]:.3f} V, gate {each[2]:.3f} V, {verdict}")
        if bound == "low":
            lines.append(f"cdm {name}: the lowest level already fails, so the current is an upper bound")
        elif bound == "high":
            lines.append(f"cdm {name}: the highest level passes, so the current is a lower bound")
        lines += [f"current_{name}_a = {level:.6g}",
                  f"current_{name}_bound = {0 if bound == 0 else 1}",
                  f"pad_peak_{name}_v = {pad:.6g}",
                  f"gate_peak_{name}_v = {gate:.6g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lna.cdm", description="charged-device pulse rating of the pad")
    parser.add_argument("--deck", default="benches/cdm.sp", help="bench circuit without its control block")
    parser.add_argument("--width", type=float, default=float(os.environ.get("SIGNOFF_WIDTH", 1e-9)),
                        help="pulse width at half amplitude in s (default SIGNOFF_WIDTH, else 1 ns)")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2), help="ngspice runs at a time")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # Read the corner
        try:
            directory = Path(os.environ["SIGNOFF_DIR"])
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise PulseError(f"signoff environment incomplete ({error})") from None
        Path(directory, ".spiceinit").write_text(SPICEINIT)
        lines = circuit(header, netlist, args.deck, Path.cwd())

        # Find the kit junctions to correct
        run_ngspice(directory, "listing", listing_deck(lines))
        found = junctions.find(Path(directory, "listing.txt").read_text(), Path(netlist).read_text(), SCOPE)
        print(f"cdm: correcting {len(found)} kit junctions, pulses {args.width:g} s wide", flush=True)

        # Sweep and bisect both polarities
        search = Search(directory, lines, found, args.width, args.workers)
        for line in report(search.rate()):
            print(line, flush=True)
    except (OSError, PulseError, junctions.JunctionError) as error:
        print(f"cdm: error: {error}", file=sys.stderr)
        return 1
    print(f"cdm: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
