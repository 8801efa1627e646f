"""Resistor-ladder VGA gt_vga"""

from dataclasses import dataclass, field, fields

from garland.array import LADDER_ENVELOPE, PAIR_ENVELOPE, RES_ENVELOPE
from garland.blocks.ota import AmpSizes, amplifier, tile_views
from garland.cells import vga_tiles as vga_tiles_module
from garland.netlist import Circuit

NAME = "gt_vga"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "sel0", "sel1", "sel2", "sel3"]

# The amplifier: the OTA's folded cascode with a signal and a feedback pair, each 40 uA a side,
# and sources of six 5 uA fingers a unit, so that 40 uA a side is left to the cascodes and
# sinks. The pairs take most of the source current, so the sinks are short to keep the
# common-mode loop's pole at their gates high, and the CMFB's degeneration is shorter than the
# OTA's for the common-mode loop gain that holds the outputs near vcm.
AMPLIFIER = AmpSizes(pairs=2, pair_w=10000, pair_l=1000, pair_nf=1, pair_units=4, tail_ratio=8, source_nf=6,
                     sink_l=800, degen_l=2000)

# Sizes of the VGA's own tiles in nm and counts, each with its least and most
RANGES = {
    "ladder_l": RES_ENVELOPE["l"][1:],
    # the divider is drawn by the ladder generator, which stops at 130 um
    "divider_l": LADDER_ENVELOPE["l"][1:],
    "switch_w": PAIR_ENVELOPE["w"][1:],
    "switch_l": PAIR_ENVELOPE["l"][1:],
    # one finger leaves the p6 and n6 drops no room between the switches' other metals
    "switch_nf": (2, 8),
}


@dataclass(frozen=True)
class VgaSizes:
    """The ladder's and divider's unit lengths, the switch fingers and the amplifier, with the design as defaults."""

    ladder_l: int = 40000
    divider_l: int = 125000
    switch_w: int = 3000
    switch_l: int = 500
    switch_nf: int = 2
    amplifier: AmpSizes = field(default=AMPLIFIER)

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "amplifier":
                if not isinstance(value, AmpSizes) or value.pairs != 2:
                    raise ValueError(f"amplifier = {value!r} must be AmpSizes with pairs = 2")
                continue
            if not isinstance(value, int) or isinstance(value, bool):
                raise ValueError(f"{item.name} = {value!r} must be a whole number")
            least, most = RANGES[item.name]
            if not least <= value <= most:
                raise ValueError(f"{item.name} = {value} is outside its range of {least} to {most}")
            if item.name[-2:] in ("_w", "_l") and value % 5:
                raise ValueError(f"{item.name} = {value} nm is off the 5 nm grid")

        # Refuse an odd count, because each switch then ends in its drain strip on its right on
        # both sides of the centre, and the twin switches are no longer mirror images.
        if self.switch_nf % 2:
            raise ValueError(f"switch_nf = {self.switch_nf} must be even, so that each switch is the mirror image "
                             f"of its twin")


def vga_views_by_tile(name=NAME, sizes=None):
    """The drawing and circuit of every tile of the VGA at its sizes, by tile."""
    sizes = sizes or VgaSizes()
    views = tile_views(name, sizes.amplifier)
    views["ladder"] = vga_tiles_module.ladder_tile(f"{name}_ladder", l=sizes.ladder_l)
    views["switches"] = vga_tiles_module.switches_tile(f"{name}_switches", sizes.switch_w, sizes.switch_l,
                                                       sizes.switch_nf)
    views["divider"] = vga_tiles_module.divider_tile(f"{name}_divider", l=sizes.divider_l)
    return views


def vga_tiles(name=NAME, sizes=None):
    """The circuit of every tile of the VGA at its sizes, by tile."""
    return {key: circuit for key, (_, circuit) in vga_views_by_tile(name, sizes).items()}


def vga_circuit(name=NAME, sizes=None):
    """Return the VGA's circuit, one subcircuit for each tile."""
    return connect(name, vga_tiles(name, sizes))


def connect(name, tiles):
    """Join the tiles' circuits into the VGA."""
    circuit = Circuit(name, PORTS)

    # the ladder and the switches onto the signal pair's gates xp and xn
    taps = {net: net for net in vga_tiles_module.LADDER_PORTS}
    circuit.instance(tiles["ladder"], taps)
    selects = {f"sel{index}": f"sel{index}" for index in range(4)}
    circuit.instance(tiles["switches"], {**taps, **selects, "xp": "xp", "xn": "xn"})

    # the two pairs fold into the amplifier, the feedback pair on the divider's taps
    circuit.instance(tiles["pair"], {"sp": "xp", "sn": "xn", "fp": "fbp", "fn": "fbn", "da": "fa", "db": "fb",
                                     "ts": "tail", "tf": "tail2", "vss": "vss"})
    amplifier(circuit, tiles)
    circuit.instance(tiles["divider"], {"outp": "outp", "outn": "outn", "fbp": "fbp", "fbn": "fbn", "vss": "vss"})
    return circuit


def vga_views(name=NAME, sizes=None):
    """Return the VGA's layout and its circuit, drawn from the same tiles."""
    from garland.blocks.vga_layout import vga_layout

    views = vga_views_by_tile(name, sizes)
    drawings = {key: drawing for key, (drawing, _) in views.items()}
    return vga_layout(name, drawings), connect(name, {key: circuit for key, (_, circuit) in views.items()})
