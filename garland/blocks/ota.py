"""Folded-cascode OTA gt_ota"""

from dataclasses import dataclass, fields

from garland.array import PAIR_ENVELOPE
from garland.cells import ota_tiles
from garland.netlist import Circuit

NAME = "gt_ota"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Every current source, cascode and bias diode is a row of fingers at 5 uA each, half the
# 10 uA reference, so every mirror ratio is a finger count.
REFERENCE_UA = 10
FINGER_UA = 5

# Counts the design accepts: the input pair's fingers and units, the tail current as a
# multiple of the reference, and the fingers of each CMFB device. The tail ratio is a multiple
# of 4, because each side of the source, sink and cascode tiles is four units of equal fingers.
COUNTS = {
    "pair_nf": (1, 32),
    "pair_units": (4, 16),
    "tail_ratio": (4, 8),
    "cmfb_nf": (1, 8),
    "pairs": (1, 2),
    "source_nf": (1, 16),
}
TILE_UNITS = ota_tiles.UNITS


@dataclass(frozen=True)
class OtaSizes:
    """Finger widths and lengths in nm and finger counts, with the OTA's design as defaults."""

    pair_w: int = ota_tiles.PAIR["w"]
    pair_l: int = ota_tiles.PAIR["l"]
    pair_nf: int = ota_tiles.PAIR["nf"]
    pair_units: int = ota_tiles.UNITS
    tail_ratio: int = 4
    source_w: int = ota_tiles.SOURCE["w"]
    source_l: int = ota_tiles.SOURCE["l"]
    pcascode_w: int = ota_tiles.PCASCODE["w"]
    pcascode_l: int = ota_tiles.PCASCODE["l"]
    sink_w: int = ota_tiles.SINK["w"]
    sink_l: int = ota_tiles.SINK["l"]
    ncascode_w: int = ota_tiles.NCASCODE["w"]
    ncascode_l: int = ota_tiles.NCASCODE["l"]
    nbias_w: int = ota_tiles.NBIAS[0]
    nbias_l: int = ota_tiles.NBIAS[1]
    cmfb_w: int = ota_tiles.SENSE["w"]
    cmfb_l: int = ota_tiles.SENSE["l"]
    cmfb_nf: int = ota_tiles.SENSE["nf"]
    degen_w: int = ota_tiles.DEGEN[0]
    degen_l: int = ota_tiles.DEGEN[1]
    load_w: int = ota_tiles.LOAD[0]
    load_l: int = ota_tiles.LOAD[1]
    pgen_w: int = ota_tiles.PGEN[0]
    pgen_l: int = ota_tiles.PGEN[1]
    ngen_w: int = ota_tiles.NGEN[0]
    ngen_l: int = ota_tiles.NGEN[1]

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise ValueError(f"{item.name} = {value!r} must be a whole number")
            least, most = bounds(item.name)
            if not least <= value <= most:
                raise ValueError(f"{item.name} = {value} is outside its range of {least} to {most}")
            if item.name[-2:] in ("_w", "_l") and value % 5:
                raise ValueError(f"{item.name} = {value} nm is off the 5 nm grid")
        if self.pair_units % 4:
            raise ValueError(f"pair_units = {self.pair_units} must be a multiple of 4 for a two-row common centroid")
        if self.tail_ratio % TILE_UNITS:
            raise ValueError(f"tail_ratio = {self.tail_ratio} must be a multiple of {TILE_UNITS}, the units a side of each tile")

    @property
    def tail_ua(self):
        return self.tail_ratio * REFERENCE_UA

    @property
    def tail_fingers(self):
        """Fingers of one pair's tail device."""
        return self.tail_ua // FINGER_UA

    @property
    def source_fingers(self):
        """Fingers of one PMOS source, which carries the whole tail current."""
        return self.tail_ua // FINGER_UA

    @property
    def sink_fingers(self):
        """Fingers of one NMOS sink and of one cascode, which carry half the tail current."""
        return self.tail_ua // 2 // FINGER_UA


@dataclass(frozen=True)
class AmpSizes(OtaSizes):
    """The OTA's sizes with one or two input pairs and a source current of its own.

    Each source unit holds source_nf fingers of 5 uA, and each pair takes half its tail from
    each side, so the sinks and cascodes carry what the pairs leave of the source current.
    """

    pairs: int = 1
    source_nf: int = 2

    def __post_init__(self):
        super().__post_init__()
        left = self.source_fingers - self.pairs * self.tail_fingers // 2
        if left < TILE_UNITS or left % TILE_UNITS:
            raise ValueError(
                f"source_nf = {self.source_nf} leaves {left * FINGER_UA} uA a side to the sinks and cascodes after "
                f"{self.pairs} pair(s) of tail_ratio = {self.tail_ratio}, where {TILE_UNITS} whole 5 uA fingers "
                f"or a multiple of them are needed")

    @property
    def source_fingers(self):
        return TILE_UNITS * self.source_nf

    @property
    def sink_fingers(self):
        return self.source_fingers - self.pairs * self.tail_fingers // 2


def bounds(name):
    """Least and most value of one size: the array compiler's envelope for widths and lengths."""
    if name.endswith("_w"):
        return PAIR_ENVELOPE["w"][1:]
    if name.endswith("_l"):
        return PAIR_ENVELOPE["l"][1:]
    return COUNTS[name]


def finger_sizes(sizes):
    """Finger width, length and count a unit of the source, sink, cascode and CMFB tiles."""
    return {
        "sources": (sizes.source_w, sizes.source_l, sizes.source_fingers // TILE_UNITS),
        "pcascodes": (sizes.pcascode_w, sizes.pcascode_l, sizes.sink_fingers // TILE_UNITS),
        "sinks": (sizes.sink_w, sizes.sink_l, sizes.sink_fingers // TILE_UNITS),
        "ncascodes": (sizes.ncascode_w, sizes.ncascode_l, sizes.sink_fingers // TILE_UNITS),
        "sense": (sizes.cmfb_w, sizes.cmfb_l, sizes.cmfb_nf),
    }


def tile_views(name, sizes):
    """The drawing and circuit of every tile at the OTA's sizes, by tile.

    The input pair is the gt_pair tile generator at the OTA's sizes, or two pairs on tails of their
    own where the sizes ask for two; the diode, degeneration and bias devices are stacks.
    """
    pair_size = {"w": sizes.pair_w, "l": sizes.pair_l, "nf": sizes.pair_nf}
    second = sizes.tail_fingers if getattr(sizes, "pairs", 1) == 2 else 0
    if second:
        views = {"pair": ota_tiles.two_pair_tile(f"{name}_pairs", sizes.pair_units, **pair_size)}
    else:
        views = {"pair": ota_tiles.input_pair_tile(f"{name}_pair", sizes.pair_units, **pair_size)}
    for key, (w, l, nf) in finger_sizes(sizes).items():
        views[key] = ota_tiles.ota_tile(key, f"{name}_{key}", TILE_UNITS, w=w, l=l, nf=nf)
    views["diode"] = ota_tiles.diode_tile(f"{name}_diode", sizes.sink_fingers, (sizes.sink_w, sizes.sink_l),
                                          (sizes.ncascode_w, sizes.ncascode_l))
    views["degen"] = ota_tiles.degen_tile(f"{name}_degen", (sizes.degen_w, sizes.degen_l))
    views["pbias"] = ota_tiles.pbias_tile(f"{name}_pbias", sizes.sink_fingers, (sizes.load_w, sizes.load_l),
                                          (sizes.source_w, sizes.source_l), (sizes.pcascode_w, sizes.pcascode_l),
                                          (sizes.pgen_w, sizes.pgen_l))
    views["nbias"] = ota_tiles.nbias_tile(f"{name}_nbias", sizes.tail_fingers, (sizes.nbias_w, sizes.nbias_l),
                                          (sizes.ngen_w, sizes.ngen_l), second)
    return views


def ota_circuit(name=NAME, sizes=None):
    """Return the OTA's circuit, one subcircuit for each tile."""
    views = tile_views(name, sizes or OtaSizes())
    return connect(name, {key: circuit for key, (_, circuit) in views.items()})


def connect(name, tiles):
    """Join the tiles' circuits into the OTA."""
    circuit = Circuit(name, PORTS)

    # the input pair folds into the sources; side A drives outn, side B outp
    circuit.instance(tiles["pair"], {
        "ga": "inp", "gb": "inn", "da": "fa", "db": "fb", "s": "tail", "vss": "vss"})
    amplifier(circuit, tiles)
    return circuit


def amplifier(circuit, tiles):
    """Add every tile but the input pairs: sources, cascodes, sinks, CMFB and bias."""
    circuit.instance(tiles["sources"], {"vbp": "vbp", "fa": "fa", "fb": "fb", "vdd": "vdd"})
    circuit.instance(tiles["pcascodes"], {"vcp": "vcp", "fa": "fa", "fb": "fb", "oa": "outn", "ob": "outp", "vdd": "vdd"})
    circuit.instance(tiles["sinks"], {"cmfb": "cmfb", "sa": "sa", "sb": "sb", "vss": "vss"})
    circuit.instance(tiles["ncascodes"], {"vcn": "vcn", "sa": "sa", "sb": "sb", "oa": "outn", "ob": "outp", "vss": "vss"})
    circuit.instance(tiles["diode"], {"cmfb": "cmfb", "vcn": "vcn", "vss": "vss"})

    # common-mode feedback onto the sinks' gate: each output against vcm in a pair of its own
    for out, left, right in (("outp", "ta", "tb"), ("outn", "tc", "td")):
        circuit.instance(tiles["sense"], {"g": out, "ref": "vcm", "dx": "cx", "dy": "cy", "sa": left, "sb": right, "vss": "vss"})
    circuit.instance(tiles["degen"], {"ta": "ta", "tb": "tb", "tc": "tc", "td": "td", "vdd": "vdd", "vss": "vss"})
    circuit.instance(tiles["pbias"], {
        "cx": "cx", "cy": "cy", "cmfb": "cmfb", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "vdd": "vdd"})
    nets = {"ibias": "ibias", "tail": "tail", "ta": "ta", "tb": "tb", "tc": "tc", "td": "td",
            "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "vss": "vss"}
    if "tail2" in tiles["nbias"].ports:
        nets["tail2"] = "tail2"
    circuit.instance(tiles["nbias"], nets)


def ota_views(name=NAME, sizes=None):
    """Return the OTA's layout and its circuit, drawn from the same tiles."""
    from garland.blocks.ota_layout import ota_layout

    views = tile_views(name, sizes or OtaSizes())
    drawings = {key: drawing for key, (drawing, _) in views.items()}
    return ota_layout(name, drawings), connect(name, {key: circuit for key, (_, circuit) in views.items()})
