import math
import os
import re
import sys
from dataclasses import dataclass

from . import cli

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
# ground of the whole circuit, which a cell's substrate pieces reach without a port
GROUND = "0"


class ReduceError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReduceError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    rest: list

    @property
    def kind(self):
        return self.name[0].lower()

    def line(self, rename):
        return " ".join([self.name, *(rename(node) for node in self.nodes), *self.rest])


@dataclass
class Reduced:
    text: str
    merged: int
    kept: int
    nodes_before: int
    nodes_after: int
    capacitance: float
    tied: int = 0


def parse(text, source="netlist"):
    """(comment lines, .subckt words, elements) of a flat netlist that holds one subcircuit."""
    lines = []
    for number_, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ReduceError(f"{source}:{number_}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((number_, stripped))
    comments = [line for _, line in lines if line.startswith("*")]
    body = [(number_, line) for number_, line in lines if not line.startswith("*")]
    if not body or body[0][1].split()[0].lower() != ".subckt" or len(body[0][1].split()) < 2:
        raise ReduceError(f"{source}: the netlist must start with a .subckt line")
    if body[-1][1].split()[0].lower() != ".ends":
        raise ReduceError(f"{source}: the netlist ends without .ends, so it may be cut off")

    elements = []
    for number_, line in body[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rc":
            if len(words) != 4:
                raise ReduceError(f"{source}:{number_}: {words[0]} needs two nodes and a value")
            number(words[3])
            elements.append(Element(words[0], words[1:3], words[3:]))
        elif kind == "x":
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if first < 3:
                raise ReduceError(f"{source}:{number_}: {words[0]} has no nodes before its model")
            elements.append(Element(words[0], words[1:first - 1], words[first - 1:]))
        else:
            raise ReduceError(f"{source}:{number_}: {words[0]} is neither a device, a resistor nor a capacitor")
    return comments, body[0][1].split(), elements


def preferred(names):
    """The name a merged node keeps: a schematic net name before a piece name (NET__...), then the shortest."""
    return min(names, key=lambda name: ("__" in name, len(name), name))


def reduce(text, threshold=math.inf, source="netlist"):
    """Merges every resistor below threshold (ohm) into one node, lowest value first.

    Every capacitor and every device that can carry a current is kept. Node 0 and the ports keep their
    names, and a resistor whose merge would join two of them into one node is kept. A capacitor whose two
    ends become one node is dropped, and so is a device whose terminals all become one node, a dummy
    tied off on its source net, which holds no voltage and so carries nothing.
    """
    comments, header, elements = parse(text, source)
    fixed = set(header[2:]) | {GROUND}
    parent = {}
    anchor = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept = []
    merged = 0
    for resistor in sorted((element for element in elements if element.kind == "r"),
                           key=lambda element: number(element.rest[0])):
        first, second = (find(node) for node in resistor.nodes)
        anchors = {name for name in (anchor.get(first, first if first in fixed else None),
                                     anchor.get(second, second if second in fixed else None)) if name}
        if first != second and (number(resistor.rest[0]) >= threshold or len(anchors) > 1):
            kept.append(resistor)
            continue
        merged += 1
        if first != second:
            parent[second] = first
            if anchors:
                anchor[first] = anchors.pop()

    groups = {}
    for node in {node for element in elements for node in element.nodes}:
        groups.setdefault(find(node), set()).add(node)
    names = {}
    for root, group in groups.items():
        name = next(iter(group & fixed), None) or preferred(group)
        names.update(dict.fromkeys(group, name))

    def rename(node):
        return names[node]

    nodes_before = {node for element in elements for node in element.nodes}
    merging = "every resistor" if math.isinf(threshold) else f"resistors below {threshold:g} ohm"
    lines = comments + [f"* {merging} merged into its nodes by python3 -m pleqo.reduce", " ".join(header)]
    capacitance = 0.0
    tied = 0
    kept_names = {id(resistor) for resistor in kept}
    for element in elements:
        if element.kind == "r" and id(element) not in kept_names:
            continue
        if element.kind in "rc" and rename(element.nodes[0]) == rename(element.nodes[1]):
            continue
        if element.kind == "x" and len({rename(node) for node in element.nodes}) == 1:
            tied += 1
            continue
        if element.kind == "c":
            capacitance += number(element.rest[0])
        lines.append(element.line(rename))
    lines.append(f".ends {header[1]}")
    nodes_after = {rename(node) for node in nodes_before}
    return Reduced("\n".join(lines) + "\n", merged, len(kept), len(nodes_before), len(nodes_after), capacitance,
                   tied)


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.reduce",
                        description="extracted netlists with their wire resistors merged into their nodes")
    parser.add_argument("netlists", nargs="+", help="flat extracted netlists (signoff extract), one cell each")
    parser.add_argument("--out", required=True, help="folder for the reduced netlists, under the same file names")
    parser.add_argument("--threshold", type=float, default=math.inf,
                        help="merge resistors below this value in ohm (every resistor by default)")
    args = parser.parse_args(argv)
    if not args.threshold > 0:
        parser.exit(2, f"{parser.prog}: --threshold must be positive, not {args.threshold:g}\n")
    cli.check_folder(parser, "--out", args.out)

    results = {}
    try:
        for path in args.netlists:
            with open(path) as handle:
                results[path] = reduce(handle.read(), args.threshold, path)
        os.makedirs(args.out, exist_ok=True)
        for path, result in results.items():
            with open(os.path.join(args.out, os.path.basename(path)), "w") as handle:
                handle.write(result.text)
    except (ReduceError, *cli.ERRORS) as error:
        cli.stop(parser, error)
    for path, result in results.items():
        print(f"{os.path.basename(path)}: {result.merged} resistors merged, {result.kept} kept, "
              f"{result.nodes_before} nodes to {result.nodes_after}, {result.tied} tied-off devices dropped, "
              f"{result.capacitance * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.reduce"))
