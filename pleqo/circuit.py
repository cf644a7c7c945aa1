from dataclasses import dataclass, field

MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "cmim": "cap_cmim",
    "ptap1": "ptap1",
    "ntap1": "ntap1",
}

TERMINALS = {
    "nmos": ("d", "g", "s", "b"),
    "pmos": ("d", "g", "s", "b"),
    "cmim": ("plus", "minus"),
    "ptap1": ("tie", "well"),
    "ntap1": ("tie", "well"),
}

TAPS = ("ptap1", "ntap1")


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    params: dict = field(default_factory=dict)

    @property
    def model(self):
        return MODELS[self.kind]


def _number(value):
    text = f"{value:.6g}"
    return text


def _um(value):
    return _number(value) + "u"


class Circuit:
    """Devices, nets and ports of one cell. Sizes are in um."""

    def __init__(self, name, ports=()):
        self.name = name
        self.ports = list(ports)
        self.devices = []

    def add(self, kind, name, params=None, **pins):
        if kind not in MODELS:
            raise CircuitError(f"{self.name}: unknown device kind {kind!r}")
        expected = TERMINALS[kind]
        if set(pins) != set(expected):
            raise CircuitError(f"{self.name}.{name}: {kind} needs terminals {', '.join(expected)}")
        if any(device.name == name for device in self.devices):
            raise CircuitError(f"{self.name}: device {name} appears twice")
        device = Device(name, kind, {t: pins[t] for t in expected}, dict(params or {}))
        self.devices.append(device)
        return device

    def include(self, other, prefix, connections):
        """Flattens other into this circuit: its ports join the nets in connections, inner nets get prefix."""
        missing = set(other.ports) - set(connections)
        if missing:
            raise CircuitError(f"{other.name} in {self.name}: ports {', '.join(sorted(missing))} unconnected")
        extra = set(connections) - set(other.ports)
        if extra:
            raise CircuitError(f"{other.name} in {self.name}: no ports {', '.join(sorted(extra))}")

        def net(name):
            return connections[name] if name in connections else f"{prefix}_{name}"

        for device in other.devices:
            self.add(device.kind, f"{prefix}_{device.name}", device.params,
                     **{t: net(n) for t, n in device.pins.items()})

    def join(self, net, into):
        """Renames net to into on every device, for two inner nets that the layout makes one."""
        if net in self.ports:
            raise CircuitError(f"{self.name}: {net} is a port and cannot be joined into {into}")
        if net not in self.nets():
            raise CircuitError(f"{self.name}: no net {net} to join into {into}")
        for device in self.devices:
            device.pins = {terminal: into if name == net else name for terminal, name in device.pins.items()}

    def nets(self):
        seen = []
        for device in self.devices:
            for name in device.pins.values():
                if name not in seen:
                    seen.append(name)
        return seen

    def check(self):
        used = set(self.nets())
        unused = [port for port in self.ports if port not in used and port not in self._tap_wells()]
        if unused:
            raise CircuitError(f"{self.name}: ports {', '.join(unused)} reach no device")
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"{self.name}: a port is listed twice")

    def _tap_wells(self):
        return {d.pins["well"] for d in self.devices if d.kind in TAPS}

    def _wire_map(self):
        """Taps are wires in simulation: each well net becomes its tie net."""
        ties = {}
        for device in self.devices:
            if device.kind in TAPS:
                tie, well = device.pins["tie"], device.pins["well"]
                if ties.setdefault(well, tie) != tie:
                    raise CircuitError(f"{self.name}: well {well} is tied to {ties[well]} and {tie}")

        def root(net):
            seen = []
            while net in ties and net not in seen:
                seen.append(net)
                net = ties[net]
            return net

        mapping = {well: root(well) for well in ties}
        for port in self.ports:
            if port in mapping and mapping[port] != port:
                raise CircuitError(f"{self.name}: port {port} is a well tied to {mapping[port]}")
        return mapping

    def spice(self):
        """Netlist for ngspice and signoff's LVS; ptap1 and ntap1 are wires."""
        self.check()
        mapping = self._wire_map()
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            if device.kind in TAPS:
                continue
            nets = " ".join(mapping.get(n, n) for n in device.pins.values())
            lines.append(f"X{device.name} {nets} {device.model} {self._spice_params(device)}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def cdl(self):
        """Netlist for the kit's KLayout LVS deck; taps are the devices that deck extracts."""
        self.check()
        self._wire_map()
        lines = [f".SUBCKT {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            nets = " ".join(device.pins.values())
            p = device.params
            if device.kind in ("nmos", "pmos"):
                lines.append(f"M{device.name} {nets} {device.model} {self._spice_params(device)}")
            elif device.kind == "cmim":
                lines.append(f"C{device.name} {nets} {device.model} w={_um(p['w'])} l={_um(p['l'])} m={p.get('m', 1)}")
            else:
                if "w" not in p or "l" not in p:
                    raise CircuitError(f"{self.name}.{device.name}: a tap needs w and l")
                area = p.get("a", p["w"] * p["l"])
                perimeter = p.get("p", 2 * (p["w"] + p["l"]))
                lines.append(f"R{device.name} {nets} {device.model} A={_number(area)}p P={_um(perimeter)}"
                             f" w={_um(p['w'])} l={_um(p['l'])}")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"

    @staticmethod
    def _spice_params(device):
        p = device.params
        if device.kind in ("nmos", "pmos"):
            return f"w={_um(p['w'])} l={_um(p['l'])} ng={p.get('ng', 1)} m={p.get('m', 1)}"
        return f"w={_um(p['w'])} l={_um(p['l'])} m={p.get('m', 1)}"
