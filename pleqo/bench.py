import os
import re
import sys

from . import cli, levels, measure, spice

# post step of each testbench: pleqo.measure's arguments, files relative to the run folder
MEASURES = {
    "gm": ["gm", "gm_sweep.txt"],
    "charge": ["charge", "."],
    "bias": ["bias", "bias_currents.txt"],
    "dump": ["dump", "dump_levels.txt"],
    "subtractor": ["subtractor", "."],
    "idle": None,
    "residue": ["residue", "."],
}
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

FAILED_STEPPING = re.compile(r"stepping failed", re.I)
# ngspice only warns of these and goes on
FALLBACK = re.compile(r"transient op started", re.I)
REFUSED = (
    re.compile(r"nodeset on non-existent node", re.I),
    FALLBACK,
)


class BenchError(RuntimeError):
    pass


def statements(text):
    """The deck's netlist lines, continuations joined, comments and the .control section dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    netlist, inside = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            netlist.append(line)
    return netlist


def subcircuit_ports(text):
    """{cell: [ports]} of every .subckt of a netlist, names in lower case."""
    found = {}
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def instances(deck, ports):
    """(instance, cell, {port: node}) of every X line of the deck whose cell has known ports."""
    found = []
    for line in statements(deck):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        cell = words[-1].lower()
        if cell not in ports:
            continue
        nodes = words[1:-1]
        if len(nodes) != len(ports[cell]):
            raise BenchError(f"{words[0]} has {len(nodes)} nodes, {cell} has {len(ports[cell])} ports")
        found.append((words[0].lower(), cell, dict(zip(ports[cell], nodes))))
    return found


def driven(deck):
    """Nodes that the deck's voltage sources hold, from ground through any chain of them."""
    sources = []
    for line in statements(deck):
        words = line.split()
        kind = words[0][0].lower()
        voltage = kind in "ve" or kind == "b" and re.search(r"(?i)\bv\s*=", line)
        if voltage and len(words) >= 3:
            sources.append((words[1].lower(), words[2].lower()))
    held = {"0", "gnd"}
    changed = True
    while changed:
        changed = False
        for plus, minus in sources:
            for node, other in ((plus, minus), (minus, plus)):
                if other in held and node not in held:
                    held.add(node)
                    changed = True
    return held


def compose(deck, corner, header, netlist, table=None, nodesets=True):
    """The deck that ngspice runs: the bench's own with the corner's models, the cells and, unless
    nodesets is false, the nodesets."""
    with open(netlist) as handle:
        ports = subcircuit_ports(handle.read())
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck must start with its title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    cards = levels.cards(corner, instances(deck, ports), driven(deck), table) if nodesets else []
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *cards, *body, ".end"]) + "\n"


def execute(text, folder, environment=os.environ):
    """Runs a composed deck as run.sp in folder and returns ngspice's output, which run.log keeps.

    Under signoff, SPICE_USERINIT_DIR names signoff's own .spiceinit; elsewhere the kit's is copied beside the deck.
    """
    if not environment.get("SPICE_USERINIT_DIR"):
        spice.write_init(folder)
    spice.batch(text, folder, "run.sp", dict(environment, OMP_NUM_THREADS="1"), REFUSED)
    with open(os.path.join(folder, "run.log")) as handle:
        return handle.read()


def deck_text(name, root="."):
    with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
        return handle.read()


def run(name, environment=os.environ, root="."):
    missing = [key for key in ENVIRONMENT if not environment.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    arguments = (deck_text(name, root), environment["SIGNOFF_CORNER"], environment["SIGNOFF_HEADER"],
                 environment["SIGNOFF_NETLIST"])
    folder = environment["SIGNOFF_DIR"]
    try:
        return execute(compose(*arguments), folder, environment), False
    except spice.SpiceError as error:
        if not FALLBACK.search(str(error)):
            raise
    # From the nodesets Newton's method can land where only the transient fallback goes on, while
    # gmin or source stepping from zero converges, so the deck runs once more without them.
    os.replace(os.path.join(folder, "run.log"), os.path.join(folder, "run_nodesets.log"))
    return execute(compose(*arguments, nodesets=False), folder, environment), True


def main(argv=None):
    parser = cli.Parser(prog="python3 -m pleqo.bench",
                        description="a testbench under signoff, started from the nodesets of its corner")
    parser.add_argument("name", choices=sorted(MEASURES), help="testbench, benches/NAME.sp")
    args = parser.parse_args(argv)
    try:
        log, dropped = run(args.name)
    except (BenchError, levels.LevelsError, *cli.ERRORS) as error:
        cli.stop(parser, error)

    print(f"stepping_failed = {len(FAILED_STEPPING.findall(log))}")
    print(f"nodesets_dropped = {int(dropped)}")
    for line in log.splitlines():
        if spice.VALUE.match(line):
            print(line.strip())
    post = MEASURES[args.name]
    if post:
        folder = os.environ["SIGNOFF_DIR"]
        sys.stdout.flush()
        return measure.main([post[0], os.path.join(folder, post[1])])
    return 0


if __name__ == "__main__":
    sys.exit(cli.run(main, "python3 -m pleqo.bench"))
