# Wiring resistance of an extracted cell

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from lna.fingers import number

MODEL = re.compile(r"^sky130_\w+$")
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")

# Diffusion geometry changes with a finger's place in its row, so it does not split a group
DIFFUSION = {"ad", "as", "pd", "ps"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ResistanceError(ValueError):
    pass


def net_of(node):
    return node.split("__", 1)[0]


class Device:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    @property
    def nets(self):
        return [net_of(node) for node in self.nodes]


def parse(text):
    """Cell name, ports, devices and wiring resistors of the first subcircuit in a netlist."""
    cell = None
    ports = []
    devices = []
    resistors = []
    ended = False
    for number_of_line, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        where = f"line {number_of_line}: {line}"

        # subcircuit bounds
        if head == ".subckt":
            if cell is not None:
                break
            if len(words) < 2:
                raise ResistanceError(f"a subcircuit without a name, {where}")
            cell, ports = words[1], words[2:]
            continue
        if head == ".ends":
            ended = True
            break
        if cell is None:
            continue

        # device instances
        if head.startswith("x"):
            models = [index for index, word in enumerate(words) if MODEL.match(word)]
            if len(models) != 1 or models[0] < 3:
                raise ResistanceError(f"a device line without one model after two or more nodes, {where}")
            at = models[0]
            params = {}
            for word in words[at + 1:]:
                key, equals, value = word.partition("=")
                if not equals or not key:
                    raise ResistanceError(f"a device parameter without a value, {where}")
                try:
                    params[key.lower()] = number(value)
                except ValueError:
                    raise ResistanceError(f"a device parameter that is not a number, {where}") from None
            if any("=" in word for word in words[1:at]):
                raise ResistanceError(f"a parameter among the device nodes, {where}")
            devices.append(Device(words[0], words[1:at], words[at], params))
            continue

        # wiring resistors
        if head.startswith("r"):
            if len(words) != 4:
                raise ResistanceError(f"a resistor line without two nodes and a value, {where}")
            try:
                ohms = number(words[3])
            except ValueError:
                raise ResistanceError(f"a resistance that is not a number, {where}") from None
            if not np.isfinite(ohms) or ohms <= 0:
                raise ResistanceError(f"a resistance that is not positive, {where}")
            if net_of(words[1]) != net_of(words[2]):
                raise ResistanceError(f"a resistor between two nets, {where}")
            resistors.append((words[1], words[2], ohms))
            continue

        # coupling capacitors and options carry no wiring resistance
        if head.startswith("c") and len(words) == 4:
            try:
                number(words[3])
            except ValueError:
                raise ResistanceError(f"a capacitance that is not a number, {where}") from None
            continue
        if head.startswith("."):
            continue
        raise ResistanceError(f"a line that is not a device, resistor or capacitor, {where}")

    if cell is None:
        raise ResistanceError("no subcircuit in the netlist")
    if not ended:
        raise ResistanceError(f"subcircuit {cell} has no .ends")
    if not devices:
        raise ResistanceError(f"subcircuit {cell} has no devices")
    return cell, ports, devices, resistors


class Net:
    """One net's resistor network, reduced by Laplacian solves."""

    def __init__(self, name, resistors):
        self.name = name
        self.index = {name: 0}
        edges = []
        for a, b, ohms in resistors:
            for node in (a, b):
                self.index.setdefault(node, len(self.index))
            edges.append((self.index[a], self.index[b], 1.0 / ohms))
        self.size = len(self.index)
        self.edges = np.array(edges, dtype=float).reshape(-1, 3)

    def node(self, name):
        if name not in self.index:
            raise ResistanceError(f"node {name} of net {self.name} is reached by no resistor")
        return self.index[name]

    def resistance(self, sources, sinks):
        """Effective resistance between the source nodes shorted together and the sink nodes shorted together."""
        sources = {self.node(name) for name in sources}
        sinks = {self.node(name) for name in sinks}
        if sources & sinks:
            return 0.0

        # merge each side into one node, sinks grounded
        label = np.arange(self.size)
        label[list(sources)] = -1
        label[list(sinks)] = -2
        a = label[self.edges[:, 0].astype(int)] if len(self.edges) else np.array([], dtype=int)
        b = label[self.edges[:, 1].astype(int)] if len(self.edges) else np.array([], dtype=int)
        conductance = self.edges[:, 2] if len(self.edges) else np.array([])
        keep = a != b
        a, b, conductance = a[keep], b[keep], conductance[keep]
        names, compact = np.unique(np.concatenate([[-2, -1], a, b]), return_inverse=True)
        sink, source = compact[0], compact[1]
        a, b = compact[2:2 + len(a)], compact[2 + len(a):]
        count = len(names)

        # keep the part that reaches the sinks
        adjacency = coo_matrix((np.ones(len(a)), (a, b)), shape=(count, count))
        _, component = connected_components(adjacency, directed=False)
        if component[source] != component[sink]:
            raise ResistanceError(f"net {self.name}: a terminal is reached by no resistor from the others")
        inside = component == component[sink]
        inside[sink] = False
        order = -np.ones(count, dtype=int)
        order[inside] = np.arange(inside.sum())

        # solve the grounded conductance matrix for a unit current
        rows, columns, values = [], [], []
        for p, q in ((a, b), (b, a)):
            rows.append(p)
            columns.append(p)
            values.append(conductance)
            rows.append(p)
            columns.append(q)
            values.append(-conductance)
        rows, columns, values = (np.concatenate(part) for part in (rows, columns, values))
        used = (order[rows] >= 0) & (order[columns] >= 0)
        size = int(inside.sum())
        matrix = coo_matrix((values[used], (order[rows[used]], order[columns[used]])), shape=(size, size)).tocsc()
        current = np.zeros(size)
        current[order[source]] = 1.0
        voltage = splu(matrix).solve(current)
        return float(voltage[order[source]])


def group_key(device):
    """A key shared by parallel devices, with a transistor's drain and source in sorted net order."""
    nets = device.nets
    params = dict(device.params)
    flipped = False
    if TRANSISTOR.match(device.model) and len(nets) == 4 and nets[0] > nets[2]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        flipped = True
    if TRANSISTOR.match(device.model):
        params = {key: value for key, value in params.items() if key not in DIFFUSION}
    return (device.model, tuple(nets), tuple(sorted(params.items()))), flipped


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def measure(text):
    """Wiring resistance of every device terminal and device group, as the report's dictionary."""
    cell, ports, devices, resistors = parse(text)
    devices.sort(key=lambda device: natural(device.name))

    # build one network for each net
    by_net = {}
    for a, b, ohms in resistors:
        by_net.setdefault(net_of(a), []).append((a, b, ohms))
    terminals = {}
    for device in devices:
        for node in device.nodes:
            terminals.setdefault(net_of(node), set()).add(node)
    nets = {name: Net(name, by_net.get(name, [])) for name in terminals}

    def resistance(net, nodes):
        network = nets[net]
        if net in ports:
            return network.resistance(nodes, [net])
        others = terminals[net] - set(nodes)
        if not others:
            raise ResistanceError(f"internal net {net} has no other device terminal to measure against")
        return network.resistance(nodes, others) / 2.0

    # collect parallel devices, keeping the first device's orientation
    groups = {}
    for device in devices:
        key, flipped = group_key(device)
        groups.setdefault(key, []).append((device, flipped))

    report = []
    for (model, _, _), members in groups.items():
        first, first_flipped = members[0]
        width = len(first.nodes)
        nets_out = first.nets
        params = {}
        for key, value in first.params.items():
            if TRANSISTOR.match(model) and key in DIFFUSION:
                continue
            params[key] = value

        # align every member with the first device's drain and source
        aligned = {}
        for device, flipped in members:
            nodes = list(device.nodes)
            if flipped != first_flipped:
                nodes[0], nodes[2] = nodes[2], nodes[0]
            aligned[device.name] = nodes

        device_ohms = {name: [resistance(nets_out[i], [nodes[i]]) for i in range(width)]
                       for name, nodes in aligned.items()}
        group_ohms = [resistance(nets_out[i], [nodes[i] for nodes in aligned.values()]) for i in range(width)]

        report.append({"model": model, "params": params, "nets": nets_out,
                       "devices": [device.name for device, _ in members],
                       "group_ohms": group_ohms, "device_ohms": device_ohms})
    return {"cell": cell, "ports": ports, "groups": report}


def table(result):
    lines = [f"{'group':<44} {'nets':<24} ohms"]
    for group in result["groups"]:
        label = f"{group['model'].replace('sky130_fd_pr__', '')} x{len(group['devices'])}"
        ohms = " ".join(f"{value:.4g}" for value in group["group_ohms"])
        lines.append(f"{label:<44} {' '.join(group['nets']):<24} {ohms}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring resistance of an RC-extracted cell")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.netlist}")
        text = args.netlist.read_text()
        result = measure(text)
    except (OSError, ResistanceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{result['cell']}: {sum(len(group['devices']) for group in result['groups'])} devices "
          f"in {len(result['groups'])} groups")
    print(table(result))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
