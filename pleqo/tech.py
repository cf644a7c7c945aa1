import json
import os
import re
from functools import lru_cache

KIT = "ihp-sg13g2"

GRID = 0.005
DBU = 0.001
# cell outlines, so that rows abut at round pitches
PLACEMENT_GRID = 0.1


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    if not os.path.isabs(root):
        # ngspice runs in a folder of its own, where a relative root names another place
        root = os.path.abspath(root)
        os.environ["PDK_ROOT"] = root
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; Pleqo draws for {KIT} only")
    path = os.path.join(root, kit)
    if not os.path.isdir(path):
        raise KitError(f"{path} does not exist; {KIT} is not installed under PDK_ROOT")
    return path


def klayout_dir():
    return os.path.join(kit_root(), "libs.tech", "klayout")


def _kit_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror or error}; the kit under PDK_ROOT is incomplete") from None


@lru_cache(maxsize=None)
def _layer_table():
    lyp = os.path.join(klayout_dir(), "tech", "sg13g2.lyp")
    text = _kit_file(lyp)
    table = {}
    for match in re.finditer(r"<name>([^<]*)</name>.*?<source>(\d+)/(\d+)@?\d*</source>", text, re.S):
        table[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not table:
        raise KitError(f"no layers read from {lyp}")
    return table


def layer(name):
    """(layer, datatype) of a kit layer such as 'Metal1.pin'; '.drawing' is implied."""
    key = name if "." in name else name + ".drawing"
    table = _layer_table()
    if key not in table:
        raise KitError(f"layer {key} is not in the kit's layer table")
    return table[key]


@lru_cache(maxsize=None)
def _rules():
    path = os.path.join(klayout_dir(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        return json.loads(_kit_file(path))["techParams"]
    except (ValueError, KeyError, TypeError):
        raise KitError(f"{path} holds no techParams the kit's PCells could use") from None


def rule(name):
    """A design rule of the kit in um, by its name in the kit's tech file (Cnt_a, M1_b, ...)."""
    rules = _rules()
    if name not in rules:
        raise KitError(f"rule {name} is not in the kit's tech file")
    return float(rules[name])


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value, grid=GRID):
    steps = -(-round(value / grid, 6) // 1)
    return round(steps * grid, 6)
