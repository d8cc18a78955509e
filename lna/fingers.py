# Parallel transistor fingers of an extracted netlist, merged

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class FingerError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix, as Magic writes them (2.72258k)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_parameters(words, line):
    """The key=value words of a device line as numbers."""
    parameters = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise FingerError(f"a device parameter without a value: {line.strip()}")
        try:
            parameters[key.lower()] = number(value)
        except ValueError as error:
            raise FingerError(f"a device parameter that is not a number: {line.strip()}") from error
    return parameters


def parse_instance(line):
    """Name, terminals, model and parameters of a transistor instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or not TRANSISTOR.match(words[5]):
        return None
    parameters = read_parameters(words[6:], line)
    for key in ("w", "l"):
        if key not in parameters:
            raise FingerError(f"a transistor without {key}: {line.strip()}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with every group of parallel fingers of one size written as one instance with nf."""
    lines = text.splitlines()
    groups = {}
    order = []
    for index, line in enumerate(lines):
        instance = parse_instance(line)
        if instance is None:
            continue
        name, (drain, gate, source, bulk), model, parameters = instance
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"], parameters["w"] / parameters.get("nf", 1))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, name, drain, source, parameters))

    merged = {}
    for key in order:
        fingers = groups[key]
        first_index, name, drain, source, _ = fingers[0]
        model, gate, bulk = key[0], key[1], key[2]
        total = {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, _, finger_drain, _, parameters in fingers:
            # a finger drawn the other way round swaps its drain and source areas
            flipped = finger_drain != drain
            total["w"] += parameters["w"]
            total["nf"] += parameters.get("nf", 1)
            total["ad"] += parameters.get("as" if flipped else "ad", 0.0)
            total["as"] += parameters.get("ad" if flipped else "as", 0.0)
            total["pd"] += parameters.get("ps" if flipped else "pd", 0.0)
            total["ps"] += parameters.get("pd" if flipped else "ps", 0.0)
        values = " ".join(f"{field}={total[field]:.6g}" for field in AREAS)
        merged[first_index] = (f"{name} {drain} {gate} {source} {bulk} {model} {values} "
                               f"w={total['w']:.6g} l={key[4]:.6g} nf={int(total['nf'])}")
        for index, *_ in fingers[1:]:
            merged[index] = None

    out = []
    for index, line in enumerate(lines):
        if index in merged:
            if merged[index] is not None:
                out.append(merged[index])
        else:
            out.append(line)
    return "\n".join(out) + "\n", sum(len(fingers) for fingers in groups.values()), len(groups)


def main(argv=None):
    from lna import series

    parser = argparse.ArgumentParser(description="merge the parallel transistor fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--series", action="append", default=[], metavar="JSON:INSTANCE",
                        help="drawn resistances of a block, put in series with its devices under that die instance")
    parser.add_argument("--schematic", help="die schematic that names each block's pins, needed with --series")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise FingerError(f"{args.netlist} holds no complete subcircuit")
        result, fingers, devices = merge(text)
        if args.series:
            if not args.schematic:
                raise FingerError("--series needs --schematic")
            specs = []
            for item in args.series:
                path, colon, instance = item.rpartition(":")
                if not colon or not path or not instance:
                    raise FingerError(f"--series takes JSON:INSTANCE, not {item}")
                specs.append((Path(path).read_text(), path, instance))
            result = series.main_step(result, specs, Path(args.schematic).read_text())
    except (OSError, FingerError, series.SeriesError) as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"fingers: error: {args.netlist} holds no transistor", file=sys.stderr)
        return 1
    Path(args.out).write_text(result)
    print(f"fingers: {fingers} transistor fingers merged into {devices} instances in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
