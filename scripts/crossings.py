#!/usr/bin/env python3
# Crossings of the specification's ranges

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

BENCHES = ["ac", "noise", "sparam", "esd_ac", "standby"]

COLUMNS = [
    ("Gain (dB)", "ac", "gain_db"),
    ("NF (dB)", "noise", "nf_db"),
    ("S11 worst in band (dB)", "sparam", "s11_max_db"),
    ("K minimum", "sparam", "k_min"),
    ("Standby (uA)", "standby", "idd_ua"),
    ("Clamp C (fF)", "esd_ac", "c_scr_ff"),
    ("Lsh implied (nH)", "esd_ac", "lsh_nh"),
]

EXTRACTION_COMMAND = "make extract"

ROW_LINE = re.compile(r"row (?P<row>\S+), (?P<status>met|missed|not measured|measured)(?: on the schematic)?: (?P<text>.*)")
PAIR = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def load_configuration(path, root):
    """Return the file's own tables and the corners and cells that its includes add."""
    data = tomllib.loads((root / path).read_text())
    included = {"corner": [], "cell": []}
    names = data.get("include", [])
    for name in [names] if isinstance(names, str) else names:
        inner, deeper = load_configuration(name, root)
        for key in included:
            included[key] += inner.get(key, []) + deeper[key]
    return data, included


def parse_run(text, bench, corner):
    """Read one 'signoff sim' output into figures, conditions, rows and a fault."""
    result = {"figures": {}, "conditions": "", "rows": [], "fault": "", "schematic": []}
    heading = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?P<conditions>[^:]*): (?P<summary>.*)")
    summaries = [match for match in map(heading.fullmatch, text.splitlines()) if match]
    if len(summaries) != 1:
        result["fault"] = f"no single summary line for {bench} at {corner}"
        return result
    result["conditions"] = summaries[0]["conditions"].strip()
    words = summaries[0]["summary"].split(", ")
    pairs = [PAIR.fullmatch(word) for word in words]
    if not all(pairs):
        result["fault"] = summaries[0]["summary"]
        return result
    for pair in pairs:
        value = pair["value"]
        result["figures"][pair["name"]] = float(value) if NUMBER.fullmatch(value) else value

    for line in text.splitlines():
        if match := ROW_LINE.fullmatch(line):
            result["rows"].append(match.groupdict())
        elif line.startswith("row "):
            result["fault"] = f"unread row line: {line}"
        elif match := re.match(r"Not a sign-off\. Schematic of (?P<cells>[^;]*);", line):
            result["schematic"] = [cell.strip() for cell in match["cells"].split(",")]
    return result


def simulate(config, corner, bench, out):
    folder = out / corner / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    started = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log = out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr + f"exit {done.returncode}\n")
    result = parse_run(done.stdout, bench, corner)
    result.update(corner=corner, bench=bench, code=done.returncode, seconds=seconds, log=log)

    # judge the run itself, never the rows
    if not result["fault"]:
        wanted = [figure for _, source, figure in COLUMNS if source == bench]
        missing = [name for name in wanted if not isinstance(result["figures"].get(name), float)]
        unmeasured = [row["row"] for row in result["rows"] if row["status"] == "not measured"]
        missed = [row for row in result["rows"] if row["status"] == "missed"]
        if "lna_die" in result["schematic"]:
            result["fault"] = "lna_die was simulated from its schematic"
        elif missing:
            result["fault"] = "no figure " + ", ".join(missing)
        elif unmeasured:
            result["fault"] = "row not measured: " + ", ".join(unmeasured)
        elif done.returncode not in (0, 1) or (done.returncode == 1) != bool(missed):
            result["fault"] = f"signoff sim exited {done.returncode} with {len(missed)} rows missed"
    if result["fault"] and done.stderr.strip():
        result["fault"] += " (" + done.stderr.strip().splitlines()[-1] + ")"
    return result


def describe(corner, references):
    resistors, capacitors = corner.get("res", "typical"), corner.get("cap", "typical")
    passives = f"{resistors} R and C" if resistors == capacitors else f"{resistors} R, {capacitors} C"
    words = f"{corner['process']}, {passives}, {corner['vdd']:g} V, {corner['temp']:g} C"
    same = [other["name"] for other in references if (other["vdd"], other["temp"]) == (corner["vdd"], corner["temp"])]
    if same:
        words += " (supply and temperature of " + " and ".join(same) + ")"
    return f"``{corner['name']}``: {words}"


def cell_text(results, bench, figure):
    result = results[bench]
    if result["fault"]:
        return "no figure (run failed)"
    text = f"{result['figures'][figure]:.4g}"
    if result["conditions"]:
        units = {"vdd": " V", "temp": " C"}
        pairs = [pair.split("=", 1) for pair in result["conditions"].split()]
        text += " (" + ", ".join(value + units[name] if name in units else f"{name} {value}" for name, value in pairs) + ")"
    return text


def missed_text(results):
    words = []
    for bench in BENCHES:
        result = results[bench]
        if result["fault"]:
            words.append(f"{bench} run failed: {result['fault']}")
        words += [f"``{row['row']}`` {re.sub(r'(\)) at .*', r'\1', row['text'])}" for row in result["rows"] if row["status"] == "missed"]
    return ", ".join(words) or "none"


def write_table(path, corners, references, results, extraction, schematic):
    headings = ["Crossing", *[heading for heading, _, _ in COLUMNS], "Rows missed"]
    caption = f"Crossings on the extracted lna_die ({extraction}, written by ``{EXTRACTION_COMMAND}``)"
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    lines += ["   * - " + headings[0]] + [f"     - {heading}" for heading in headings[1:]]
    for corner in corners:
        found = results[corner["name"]]
        cells = [describe(corner, references)]
        cells += [cell_text(found, bench, figure) for _, bench, figure in COLUMNS]
        cells.append(missed_text(found))
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    if schematic:
        lines += ["", "Every run simulates " + " and ".join(sorted(schematic)) + " from the schematic, as they have no layout."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    root = Path.cwd()
    started = time.monotonic()

    # read the crossings and the extraction they run on
    own, included = load_configuration(args.config, root)
    corners = own.get("corner", [])
    if not corners:
        sys.exit(f"error: {args.config} adds no corner")
    extraction = [cell.get("extracted") for cell in own.get("cell", []) + included["cell"] if cell.get("name") == "lna_die"]
    if not extraction or not extraction[0] or not (root / extraction[0]).is_file():
        sys.exit(f"error: the extracted lna_die is missing ({extraction}); run {EXTRACTION_COMMAND}")
    extraction = extraction[0]
    print(f"{len(corners)} crossings, {len(BENCHES)} benches each, on {extraction}", flush=True)

    # run every bench at every crossing
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [(corner["name"], bench) for corner in corners for bench in BENCHES]
    results = {corner["name"]: {} for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, args.config, corner, bench, args.out) for corner, bench in jobs]
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            result = future.result()
            results[result["corner"]][result["bench"]] = result
            missed = [row["row"] for row in result["rows"] if row["status"] == "missed"]
            state = f"FAILED: {result['fault']}" if result["fault"] else "missed " + ", ".join(missed) if missed else "met"
            print(f"[{count}/{len(jobs)}] {result['bench']} at {result['corner']} ({result['seconds']:.0f} s): {state}", flush=True)

    # record every figure
    with open(args.out / "figures.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "bench", "conditions", "figure", "value"])
        for corner, bench in jobs:
            result = results[corner][bench]
            table.writerows([corner, bench, result["conditions"], name, value] for name, value in result["figures"].items())
    with open(args.out / "rows.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "bench", "row", "status", "as printed"])
        for corner, bench in jobs:
            result = results[corner][bench]
            table.writerows([corner, bench, row["row"], row["status"], row["text"]] for row in result["rows"])

    # write the table
    schematic = {cell for found in results.values() for result in found.values() for cell in result["schematic"]}
    write_table(args.out / "table.rst", corners, included["corner"], results, extraction, schematic)
    print(f"wrote {args.out / 'table.rst'} in {time.monotonic() - started:.0f} s")

    # fail on any run that gave no figure
    broken = [results[corner][bench] for corner, bench in jobs if results[corner][bench]["fault"]]
    for result in broken:
        print(f"error: {result['bench']} at {result['corner']}: {result['fault']}; see {result['log']}", file=sys.stderr)
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
