# Drawn series resistance of the protection devices

import json
import re
import sys

from lna.fingers import FingerError, read_parameters

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
DEVICE = re.compile(r"sky130_fd_pr__\w+$")
JUNCTION = re.compile(r"sky130_fd_pr__diode_\w+$")
# resistance below this is left out of the netlist, as it is well under any metal strap's
SMALLEST = 1e-3


class SeriesError(ValueError):
    pass


def read_measurement(text, source):
    """Groups of a resistance measurement, as the drawing's reduction writes them."""
    try:
        data = json.loads(text)
        cell = data["cell"]
        ports = list(data["ports"])
        groups = data["groups"]
        for group in groups:
            for key in ("model", "params", "nets", "devices", "group_ohms"):
                if key not in group:
                    raise KeyError(key)
            if len(group["group_ohms"]) != len(group["nets"]) or not group["devices"]:
                raise ValueError("a group whose resistances do not follow its nets")
            for ohms in group["group_ohms"]:
                if not ohms >= 0:
                    raise ValueError(f"a negative or missing resistance in {cell}")
    except (ValueError, KeyError, TypeError) as error:
        raise SeriesError(f"{source} is not a resistance measurement: {error}") from error
    if not groups:
        raise SeriesError(f"{source} holds no device group")
    return cell, ports, groups


def block_nets(schematic_text, instance, ports):
    """Die net of each block net: ports through the instance line, inner nets by Magic's flat name."""
    for line in schematic_text.splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            pins = words[1:-1]
            if len(pins) != len(ports):
                raise SeriesError(f"{instance} has {len(pins)} pins in the die but the block has {len(ports)} ports")
            mapping = dict(zip(ports, pins))
            return lambda net: mapping.get(net, f"{instance}_{net}")
    raise SeriesError(f"the die schematic has no instance {instance}")


def parse_device(line):
    """Name, nodes, model and parameters of a kit device line, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    for index, word in enumerate(words[1:], start=1):
        if DEVICE.match(word):
            try:
                parameters = read_parameters(words[index + 1:], line)
            except FingerError as error:
                raise SeriesError(str(error)) from error
            return words[0], words[1:index], word, parameters
    return None


def close(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second), 1e-12)


def same_size(model, measured, extracted):
    """Whether a measured finger's size is that of an extracted device (a merged transistor by w per finger)."""
    if TRANSISTOR.match(model):
        fingers = extracted.get("nf", 1)
        return (close(measured["l"], extracted["l"])
                and close(measured["w"] / measured.get("nf", 1), extracted["w"] / fingers))
    keys = set(measured) | set(extracted)
    return all(key in measured and key in extracted and close(measured[key], extracted[key]) for key in keys)


def transistor_ohms(groups, nets):
    """Drain, gate, source and bulk resistance of a merged transistor from the groups of its fingers.

    Fingers drawn the other way round form groups of their own, so each side is matched by net and the
    groups' resistances on one net are taken in parallel.
    """
    result = []
    for position, net in enumerate(nets):
        conductance = 0.0
        for group, die_nets in groups:
            side = position
            if position in (0, 2) and nets[0] != nets[2] and die_nets[position] != net:
                side = 2 - position
            ohms = group["group_ohms"][side]
            conductance += 1.0 / ohms if ohms > 0 else float("inf")
        result.append(0.0 if conductance == float("inf") else 1.0 / conductance)
    return result


def insert(netlist_text, measurements):
    """The netlist with each measured device's drawn resistance in series with its terminals.

    measurements holds (groups, die net function, block name) for each measured block. Every junction group
    must be found in the netlist exactly as often as it was measured; a group with an inner net that the die
    does not carry is reported and left out.
    """
    lines = netlist_text.splitlines()
    devices = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is not None:
            devices.append((index, device))

    # match each measured group to the netlist's devices
    by_index = dict(devices)
    present = {net for _, (_, nodes, _, _) in devices for net in nodes}
    plan = {}
    skipped = []
    transistors = {}
    for groups, die_net, block in measurements:
        for group in groups:
            nets = [die_net(net) for net in group["nets"]]
            model = group["model"]
            if any(net not in present for net in nets):
                if JUNCTION.match(model):
                    raise SeriesError(f"{block}: a {model} group on {group['nets']} has no nets in the die")
                skipped.append(f"{block} {model} on {' '.join(group['nets'])}")
                continue
            if TRANSISTOR.match(model):
                size = group["params"]
                key = (model, nets[1], nets[3], frozenset((nets[0], nets[2])),
                       round(size["l"], 6), round(size["w"] / size.get("nf", 1), 6))
                transistors.setdefault(key, []).append((group, nets))
                continue
            found = [index for index, (_, nodes, device_model, parameters) in devices
                     if device_model == model and nodes == nets and same_size(model, group["params"], parameters)]
            if len(found) != len(group["devices"]):
                raise SeriesError(f"{block}: {len(group['devices'])} {model} devices on {' '.join(nets)} were "
                                  f"measured but the netlist holds {len(found)}")
            for index in found:
                if index in plan:
                    raise SeriesError(f"{block}: the device on line {index + 1} matches two measured groups")
                plan[index] = [ohms * len(found) for ohms in group["group_ohms"]]

    for (model, gate, bulk, sides, _, _), groups in transistors.items():
        fingers = sum(len(group["devices"]) * group["params"].get("nf", 1) for group, _ in groups)
        found = [index for index, (_, nodes, device_model, parameters) in devices
                 if device_model == model and nodes[1] == gate and nodes[3] == bulk
                 and frozenset((nodes[0], nodes[2])) == sides
                 and same_size(model, groups[0][0]["params"], parameters)]
        if len(found) != 1 or round(by_index[found[0]][3].get("nf", 1)) != fingers:
            raise SeriesError(f"{len(found)} merged {model} instances on gate {gate} match {fingers} measured fingers")
        plan[found[0]] = transistor_ohms(groups, by_index[found[0]][1])

    # rewrite the matched lines with a resistor at each terminal
    out = []
    added = 0
    for index, line in enumerate(lines):
        if index not in plan:
            out.append(line)
            continue
        name, nodes, model, _ = by_index[index]
        new_nodes = []
        resistors = []
        for position, (node, ohms) in enumerate(zip(nodes, plan[index])):
            if ohms < SMALLEST:
                new_nodes.append(node)
                continue
            inner = f"{node}__{name.lower()}_{position}"
            new_nodes.append(inner)
            resistors.append(f"Rdrawn_{name.lower()}_{position} {node} {inner} {ohms:.8g}")
        words = line.split()
        out.append(" ".join([words[0], *new_nodes, *words[1 + len(nodes):]]))
        out.extend(resistors)
        added += len(resistors)
    return "\n".join(out) + "\n", len(plan), added, skipped


def main_step(netlist_text, specs, schematic_text):
    """Insert every measurement given as (json text, source, die instance), printing what was done."""
    measurements = []
    for text, source, instance in specs:
        cell, ports, groups = read_measurement(text, source)
        measurements.append((groups, block_nets(schematic_text, instance, ports), cell))
    result, devices, resistors, skipped = insert(netlist_text, measurements)
    print(f"series: {resistors} drawn resistors in series with {devices} protection devices")
    for item in skipped:
        print(f"series: left out, no net of its in the die: {item}", file=sys.stderr)
    return result
