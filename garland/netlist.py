"""Circuits and their SPICE text"""

import re

# Kit devices the library draws: terminal order and the parameters written
KIT_DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": (("d", "g", "s", "b"), ("w", "l")),
    "sky130_fd_pr__pfet_g5v0d10v5": (("d", "g", "s", "b"), ("w", "l")),
    "sky130_fd_pr__res_high_po_0p35": (("r0", "r1", "b"), ("l",)),
    "sky130_fd_pr__res_high_po_0p69": (("r0", "r1", "b"), ("l",)),
    "sky130_fd_pr__res_high_po_1p41": (("r0", "r1", "b"), ("l",)),
    "sky130_fd_pr__res_high_po_2p85": (("r0", "r1", "b"), ("l",)),
    "sky130_fd_pr__res_high_po_5p73": (("r0", "r1", "b"), ("l",)),
}

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class Circuit:
    """A named circuit with ordered ports, kit devices and subcircuit instances."""

    def __init__(self, name, ports):
        check_name(name)
        for port in ports:
            check_name(port)
        if len(set(ports)) != len(ports):
            raise ValueError(f"{name}: repeated port in {ports}")
        self.name = name
        self.ports = list(ports)
        self.elements = []

    def device(self, kind, nets, **params):
        """Add a kit device; nets maps each terminal to a net."""
        if kind not in KIT_DEVICES:
            raise ValueError(f"unknown device {kind!r}: the library draws {', '.join(sorted(KIT_DEVICES))}")
        terminals, names = KIT_DEVICES[kind]
        missing = [t for t in terminals if t not in nets]
        if missing or set(nets) - set(terminals):
            raise ValueError(f"{kind} takes terminals {terminals}, got {sorted(nets)}")
        if sorted(params) != sorted(names):
            raise ValueError(f"{kind} takes parameters {names}, got {sorted(params)}")
        for net in nets.values():
            check_name(net)
        self.elements.append(("device", kind, [nets[t] for t in terminals], dict(params)))

    def instance(self, circuit, nets):
        """Add an instance of another circuit; nets maps each of its ports to a net."""
        if sorted(nets) != sorted(circuit.ports):
            raise ValueError(f"{circuit.name} has ports {circuit.ports}, got {sorted(nets)}")
        for net in nets.values():
            check_name(net)
        self.elements.append(("instance", circuit, [nets[p] for p in circuit.ports], {}))

    def subcircuits(self):
        """Every circuit below this one, each once, leaves first."""
        found = []
        for kind, target, _, _ in self.elements:
            if kind == "instance":
                for circuit in target.subcircuits() + [target]:
                    if circuit.name not in [c.name for c in found]:
                        found.append(circuit)
        return found

    def body(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        counts = {}
        for kind, target, nets, params in self.elements:
            if kind == "device":
                prefix = "X" + ("M" if "fet" in target else "R")
                model = target
            else:
                prefix = "X"
                model = target.name
            counts[prefix] = counts.get(prefix, 0) + 1
            text = f"{prefix}{counts[prefix]} {' '.join(nets)} {model}"
            if params:
                text += " " + " ".join(f"{key}={format_um(value)}" for key, value in params.items())
            lines.append(text)
        lines.append(f".ends {self.name}")
        return "\n".join(lines)

    def spice(self, header=""):
        """Hierarchical SPICE text: every subcircuit once, this circuit last."""
        blocks = [header.rstrip()] if header else []
        blocks += [c.body() for c in self.subcircuits()]
        blocks.append(self.body())
        return "\n\n".join(blocks) + "\n"


def check_name(name):
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"{name!r} is not a legal SPICE name")


def format_um(value):
    """Write a length given in nm as micrometres, without trailing zeros."""
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text
