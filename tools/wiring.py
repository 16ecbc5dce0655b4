"""Wiring resistance of the drawn core's budgeted paths, p and n side, from its RC extraction.

Each path runs between two ends, each a set of device terminals (one a MOS finger, capacitor unit
or resistor device) or a port. Its effective resistance is R = P / I^2: a current I enters the
wiring split equally over the M terminals of one end (I/M each) and leaves split equally over the
N terminals of the other (I/N each), and P is the power the wiring resistors then dissipate. The
shorted figure is the resistance between the two ends with each end's terminals tied together; it
is never above R.

Usage: python3 tools/wiring.py NETLIST --out FILE [--command CMD]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

MATCH_LIMIT = 10.0   # %, largest p/n difference over the smaller of the two

TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("a", "b", "sub"),
    "rhigh": ("a", "b", "sub"),
    "dpantenna": ("anode", "cathode"),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)

SIDES = {
    "p": {"in": "inp", "cross": "inn", "gate1": "xcg_gp", "well": "wp", "drain1": "dp",
          "gate2": "xsum_g2p", "gate3": "xsum_g3p", "out": "outp", "load": "lp"},
    "n": {"in": "inn", "cross": "inp", "gate1": "xcg_gn", "well": "wn", "drain1": "dn",
          "gate2": "xsum_g2n", "gate3": "xsum_g3n", "out": "outn", "load": "ln"},
}


class WiringError(ValueError):
    """The netlist cannot give a figure."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: dict


@dataclass(frozen=True)
class Netlist:
    resistors: list        # (node, node, ohm)
    devices: list
    floating: list         # net names tied off by signoff's Rfloat lines


def net_of(node: str) -> str:
    """The schematic net of an extracted node: the part before '__'."""
    return node.split("__", 1)[0]


def value(text: str) -> float:
    m = NUMBER.fullmatch(text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text: str):
    """(line number, fields) of every element line, continuations joined, comments dropped."""
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise WiringError(f"line {number}: continuation with no line before it")
            current[1].extend(line[1:].split())
            continue
        if current is not None:
            yield current
        current = (number, line.split())
    if current is not None:
        yield current


def parse(text: str) -> Netlist:
    """Resistors, devices and floating nets of a flat extracted subcircuit."""
    resistors, devices, floating = [], [], []
    inside = False
    seen = False
    for number, fields in logical_lines(text):
        head = fields[0].lower()
        where = f"line {number}"
        if head == ".subckt":
            if seen:
                raise WiringError(f"{where}: a second .subckt; the netlist must be flat")
            inside = seen = True
            continue
        if head == ".ends":
            inside = False
            continue
        if head == ".end":
            continue
        if not inside:
            raise WiringError(f"{where}: '{fields[0]}' outside the .subckt")
        if head.startswith("c"):
            if len(fields) < 4:
                raise WiringError(f"{where}: capacitor '{' '.join(fields)}' cannot be parsed")
            continue
        if head.startswith("r"):
            resistors_line(fields, where, resistors, floating)
            continue
        if head.startswith("x"):
            devices.append(device_line(fields, where))
            continue
        raise WiringError(f"{where}: '{' '.join(fields)}' cannot be parsed")
    if not seen:
        raise WiringError("no .subckt in the netlist")
    if inside:
        raise WiringError("the .subckt has no .ends")
    return Netlist(resistors, devices, floating)


def resistors_line(fields, where, resistors, floating):
    if len(fields) < 4 or any("=" not in f for f in fields[4:]):
        raise WiringError(f"{where}: resistor '{' '.join(fields)}' cannot be parsed")
    try:
        ohms = value(fields[3])
    except ValueError:
        raise WiringError(f"{where}: resistor {fields[0]} has the value '{fields[3]}'") from None
    if fields[0].lower().startswith("rfloat"):
        floating.append(fields[1])
        return
    if ohms < 0 or not np.isfinite(ohms):
        raise WiringError(f"{where}: resistor {fields[0]} has the value {fields[3]}")
    resistors.append((fields[1], fields[2], ohms))


def device_line(fields, where) -> Device:
    positional = []
    for f in fields[1:]:
        if "=" in f:
            break
        positional.append(f)
    if not positional or positional[-1].lower() not in TERMINALS:
        raise WiringError(f"{where}: device '{' '.join(fields)}' has no known model")
    model = positional[-1].lower()
    roles = TERMINALS[model]
    nodes = positional[:-1]
    if len(nodes) != len(roles):
        raise WiringError(f"{where}: {fields[0]} ({model}) has {len(nodes)} terminals, "
                          f"not {len(roles)}")
    if any("=" not in f for f in fields[1 + len(positional):]):
        raise WiringError(f"{where}: device '{' '.join(fields)}' cannot be parsed")
    return Device(fields[0], model, dict(zip(roles, nodes)))


@dataclass(frozen=True)
class Pick:
    """One terminal of every device of a kind that meets the (role, net) conditions in where.

    A role written 'd|s' is either terminal of a pair that the extractor may swap; take_net then
    says which of the two is taken."""
    label: str
    model: str
    where: tuple
    take: str
    take_net: str | None = None

    def describe(self, side: dict) -> str:
        conditions = " and ".join(f"{role.replace('|', ' or ')} on {net.format(**side)}"
                                  for role, net in self.where)
        return f"{self.label} ({self.model} with {conditions})"

    def terminals(self, devices, side: dict) -> list:
        """(device, role, node) of every matching device; empty if none matches."""
        found = []
        for dev in devices:
            if dev.model != self.model:
                continue
            roles = matches(dev, [(r, n.format(**side)) for r, n in self.where])
            if roles is None:
                continue
            if self.take_net is None:
                role = self.take
            else:
                role = roles.get((self.take, self.take_net.format(**side)))
            found.append((dev.name, role, dev.nodes[role]))
        return found


def matches(dev: Device, where) -> dict | None:
    """The terminal that meets each condition, or None if one is not met."""
    found = {}
    for alternatives, net in where:
        roles = [r for r in alternatives.split("|") if net_of(dev.nodes[r]) == net]
        if not roles:
            return None
        found[(alternatives, net)] = roles[0]
    return found


@dataclass(frozen=True)
class Port:
    net: str


M1 = ("M1", "sg13_lv_pmos", (("g", "{gate1}"), ("d|s", "{in}")))
M1C = ("M1c", "sg13_lv_pmos", (("g", "vcas"), ("d|s", "{drain1}")))
M2 = ("M2", "sg13_lv_nmos", (("g", "{gate2}"), ("d|s", "{out}")))
M3 = ("M3", "sg13_lv_nmos", (("g", "{gate3}"), ("d|s", "{out}")))
MP = ("Mp", "sg13_lv_pmos", (("g", "vcp"), ("d|s", "{out}")))
C2 = ("C2", "cap_cmim", (("top", "{in}"), ("bottom", "{gate2}")))
C3 = ("C3", "cap_cmim", (("top", "{drain1}"), ("bottom", "{gate3}")))
CG = ("C_g", "cap_cmim", (("top", "{cross}"), ("bottom", "{gate1}")))
CW = ("C_w", "cap_cmim", (("top", "{cross}"), ("bottom", "{well}")))
RL = ("R_L", "rppd", (("a|b", "{out}"), ("a|b", "{load}")))


def pick(kind, role, net=None) -> Pick:
    return Pick(kind[0], kind[1], kind[2], role, net)


@dataclass(frozen=True)
class Route:
    name: str
    budget: float
    start: tuple
    end: tuple


# the well ring is the well node that the MOS bulks sit on; the rhigh well contact carries no
# signal current, so it is left out of that end
PATHS = (
    Route("pin to M1 sources", 0.5, (Port("{in}"),), (pick(M1, "d|s", "{in}"),)),
    Route("C2 plate to M2 gates", 2.0, (pick(C2, "bottom"),), (pick(M2, "g"),)),
    Route("C3 plate to M3 gates", 3.0, (pick(C3, "bottom"),), (pick(M3, "g"),)),
    Route("C_g plate to M1 gates", 3.0, (pick(CG, "bottom"),), (pick(M1, "g"),)),
    Route("C_w plate to the well ring", 5.0, (pick(CW, "bottom"),),
          (pick(M1, "b"), pick(M1C, "b"))),
    Route("output node to R_L", 1.0,
          (pick(M2, "d|s", "{out}"), pick(M3, "d|s", "{out}"), pick(MP, "d|s", "{out}")),
          (pick(RL, "a|b", "{out}"),)),
    Route("R_L to the output port", 1.0, (pick(RL, "a|b", "{load}"),), (Port("{load}"),)),
)


class Network:
    """Conductance matrix of the wiring resistors; zero-ohm resistors merge their nodes."""

    def __init__(self, resistors, extra_nodes=()):
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b, ohms in resistors:
            if ohms == 0.0:
                parent[find(a)] = find(b)
        nodes = {n for a, b, _ in resistors for n in (a, b)} | set(extra_nodes)
        roots = sorted({find(n) for n in nodes})
        index = {root: k for k, root in enumerate(roots)}
        self.index = {n: index[find(n)] for n in nodes}
        rows, cols, values = [], [], []
        for a, b, ohms in resistors:
            i, j = self.index[a], self.index[b]
            if ohms == 0.0 or i == j:
                continue
            g = 1.0 / ohms
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [g, g, -g, -g]
        size = len(roots)
        self.matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
        _, self.component = connected_components(self.matrix, directed=False)

    def node(self, name: str) -> int:
        return self.index[name]

    def equal_share(self, start: list, end: list) -> float:
        """P / I^2 with I/M entering at each start node and I/N leaving at each end node."""
        keep = self.nodes_of(start[0])
        current = np.zeros(len(keep))
        position = {n: k for k, n in enumerate(keep)}
        for n in start:
            current[position[n]] += 1.0 / len(start)
        for n in end:
            current[position[n]] -= 1.0 / len(end)
        ground = position[end[-1]]
        free = np.array([k for k in range(len(keep)) if k != ground], dtype=int)
        if len(free) == 0:
            return 0.0
        sub = self.matrix[keep][:, keep].tocsc()
        voltage = np.zeros(len(keep))
        voltage[free] = np.atleast_1d(spsolve(sub[free][:, free], current[free]))
        return float(current @ voltage)

    def shorted(self, start: list, end: list) -> float:
        """Resistance between the two ends with each end's nodes tied together."""
        high, low = set(start), set(end)
        if high & low:
            return 0.0
        keep = self.nodes_of(start[0])
        position = {n: k for k, n in enumerate(keep)}
        fixed_high = np.array([position[n] for n in sorted(high)], dtype=int)
        ends = high | low
        free = np.array([k for k, n in enumerate(keep) if n not in ends], dtype=int)
        sub = self.matrix[keep][:, keep].tocsc()
        voltage = np.zeros(len(keep))
        voltage[fixed_high] = 1.0
        if len(free):
            drive = -(sub[free][:, fixed_high] @ np.ones(len(fixed_high)))
            voltage[free] = np.atleast_1d(spsolve(sub[free][:, free], drive))
        current = float((sub[fixed_high] @ voltage).sum())
        return 1.0 / current

    def nodes_of(self, node: int) -> np.ndarray:
        return np.flatnonzero(self.component == self.component[node])


def end_terminals(parts, netlist: Netlist, names: set, side: dict) -> list:
    """(label, node) of every terminal of one end of a path."""
    found = []
    for part in parts:
        if isinstance(part, Port):
            net = part.net.format(**side)
            if net not in names:
                raise WiringError(f"port {net} is on no wiring resistor and no device")
            found.append((f"port {net}", net))
            continue
        terminals = part.terminals(netlist.devices, side)
        if not terminals:
            raise WiringError(f"no device matches {part.describe(side)}")
        found += [(f"{name} {role}", node) for name, role, node in terminals]
    return found


def node_names(netlist: Netlist) -> set:
    names = {n for a, b, _ in netlist.resistors for n in (a, b)}
    return names | {n for dev in netlist.devices for n in dev.nodes.values()}


def figures(netlist: Netlist, path: Route, side: dict, network: Network | None = None) -> dict:
    """Equal-share and shorted resistance of one path on one side, with its terminal counts."""
    names = node_names(netlist)
    start = end_terminals(path.start, netlist, names, side)
    end = end_terminals(path.end, netlist, names, side)
    if network is None:
        network = Network(netlist.resistors, names)
    start_nodes = [network.node(node) for _, node in start]
    end_nodes = [network.node(node) for _, node in end]
    reference = network.component[end_nodes[0]]
    for label, node in start + end:
        if network.component[network.node(node)] != reference:
            raise WiringError(f"{label} (node {node}) is not connected through wiring to "
                              f"{end[0][0]} (node {end[0][1]})")
    return {"equal": network.equal_share(start_nodes, end_nodes),
            "shorted": network.shorted(start_nodes, end_nodes),
            "count": (len(start), len(end))}


def difference(p: float, n: float) -> float:
    """(p - n) over the smaller of the two, in %."""
    low = min(p, n)
    if low == 0.0:
        return 0.0 if p == n else float("inf") * np.sign(p - n)
    return 100.0 * (p - n) / low


def within(p: float, n: float, budget: float) -> bool:
    return max(p, n) <= budget and abs(difference(p, n)) <= MATCH_LIMIT


def evaluate(netlist: Netlist) -> list:
    """Figures of every path on both sides; every failure is gathered before raising."""
    network = Network(netlist.resistors, node_names(netlist))
    rows, errors = [], []
    for path in PATHS:
        row = {"path": path}
        for side, nets in SIDES.items():
            try:
                row[side] = figures(netlist, path, nets, network)
            except WiringError as e:
                errors.append(f"{path.name}, {side} side: {e}")
        rows.append(row)
    if errors:
        raise WiringError("\n".join(errors))
    return rows


def number(x: float) -> str:
    """Three significant figures, trailing zeros kept."""
    return f"{x:#.3g}".rstrip(".") if abs(x) < 999.5 else f"{x:.0f}"


def name_points(name: str) -> list:
    """Every (x, y) in um that a Magic node name such as net_n116_36_8 can spell.

    Magic writes a node by the lower-left corner of its first tile, with '_' both between the
    coordinates and for the decimal point and 'n' for a minus sign, so 104_36_8 reads as (104,
    36.8) or (104.36, 8); each reading is returned.
    """
    parts = name.split("_")[1:]
    if not parts or parts[0] == "" or any(not re.fullmatch(r"n?\d+", part) for part in parts):
        return []

    def coordinate(tokens):
        if not 1 <= len(tokens) <= 2 or any(tok.startswith("n") for tok in tokens[1:]):
            return None
        text = ".".join(tokens)
        return -float(text[1:]) if text.startswith("n") else float(text)

    points = []
    for cut in range(1, len(parts)):
        x, y = coordinate(parts[:cut]), coordinate(parts[cut:])
        if x is not None and y is not None:
            points.append((x, y))
    return points


def read_bodies(text: str) -> list:
    """Resistor body boxes, one 'x1 y1 x2 y2' line each in um, from layout/markers.py."""
    boxes = []
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            box = tuple(float(f) for f in fields)
        except ValueError:
            raise WiringError(f"body list line {number_}: not four numbers: {line!r}")
        if len(box) != 4:
            raise WiringError(f"body list line {number_}: not four numbers: {line!r}")
        boxes.append(box)
    if not boxes:
        raise WiringError("body list holds no resistor body")
    return boxes


def classify(floating, bodies, tolerance=0.01) -> dict:
    """Name each floating net 'resistor body' when its corner is a body's lower-left corner."""
    kinds = {}
    for name in sorted(set(floating)):
        on_body = any(abs(x - box[0]) <= tolerance and abs(y - box[1]) <= tolerance
                      for x, y in name_points(name) for box in bodies)
        kinds[name] = "resistor body" if on_body else "metal or other"
    return kinds


def table(rows, floating, source: str, command: str, kinds: dict | None = None) -> str:
    out = ["# Wiring resistance of the drawn core", "",
           f"Generated by `tools/wiring.py` from `{source}` (`{command}`).", "",
           "Each figure is the effective resistance R = P / I^2 of the wiring between the path's "
           "two ends, where a current I enters split equally over the terminals of the first end "
           "and leaves split equally over those of the second (each MOS finger, capacitor unit "
           "or resistor device takes its share), and P is the power the wiring dissipates. The "
           "shorted figures tie each end's terminals together. A path is within budget when both "
           f"sides are at most the budget and differ by at most {MATCH_LIMIT:g} % of the smaller.",
           "",
           "| path | budget (ohm) | p (ohm) | n (ohm) | p/n difference (%) | within budget "
           "| p shorted (ohm) | n shorted (ohm) | terminals |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        p, n = row["p"], row["n"]
        counts = f"{p['count'][0]} to {p['count'][1]}"
        if n["count"] != p["count"]:
            counts += f" (p), {n['count'][0]} to {n['count'][1]} (n)"
        ok = within(p["equal"], n["equal"], row["path"].budget)
        out.append(f"| {row['path'].name} | {row['path'].budget:g} | {number(p['equal'])} "
                   f"| {number(n['equal'])} | {difference(p['equal'], n['equal']):+.1f} "
                   f"| {'yes' if ok else 'no'} | {number(p['shorted'])} | {number(n['shorted'])} "
                   f"| {counts} |")
    unique = sorted(set(floating))
    out += ["", "## Floating nets", "",
            f"{len(unique)} floating nets (signoff's Rfloat lines)."]
    if kinds is None:
        out[-1] += " They were not classified: no resistor body list was given."
        if unique:
            out += ["", "| net |", "|---|"] + [f"| {name} |" for name in unique]
    else:
        bodies = sum(1 for name in unique if kinds[name] == "resistor body")
        out[-1] += (f" {bodies} lie on the lower-left corner of a resistor body, the node that "
                    f"Magic gives each poly resistor's body, and {len(unique) - bodies} do not "
                    "(floating metal or another layer).")
        if unique:
            out += ["", "| net | kind |", "|---|---|"] + [f"| {name} | {kinds[name]} |"
                                                        for name in unique]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", help="the core's netlist extracted with resistance")
    ap.add_argument("--out", help="Markdown file to write (the table is printed as well)")
    ap.add_argument("--command", default=None, help="command named in the table's title line")
    ap.add_argument("--bodies", help="resistor body boxes written by layout/markers.py")
    args = ap.parse_args(argv)
    command = args.command or "python3 tools/wiring.py " + args.netlist
    try:
        text = Path(args.netlist).read_text()
        netlist = parse(text)
        rows = evaluate(netlist)
        kinds = None
        if args.bodies:
            kinds = classify(netlist.floating, read_bodies(Path(args.bodies).read_text()))
    except OSError as e:
        print(f"wiring: cannot read {e.filename}: {e.strerror}", file=sys.stderr)
        return 2
    except WiringError as e:
        print(f"wiring: {args.netlist}:\n{e}", file=sys.stderr)
        return 2
    result = table(rows, netlist.floating, args.netlist, command, kinds)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(result)
    print(result, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
