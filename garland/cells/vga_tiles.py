"""Tiles of the VGA: the ladder, the switches and the feedback divider"""

from functools import cache

from garland.array import DUMMY_FINGERS, MosGroup, MosRow, res_ladder_tile, segment_tile
from garland.cells.ota_tiles import NFET

# Ladder from inp to inn: units of each section and the tap after it, so that the taps span
# 32, 16, 8 and 4 units about the centre (0, -6, -12 and -18 dB)
LADDER = [(8, "p6"), (4, "p12"), (2, "p18"), (2, None), (2, "n18"), (2, "n12"), (4, "n6"), (8, "inn")]
LADDER_PORTS = ["inp", "inn", "p6", "n6", "p12", "n12", "p18", "n18", "vss"]

# Taps that each select pin connects to the amplifier's inputs, from 0 to 18 dB of gain
SETTINGS = [("sel0", "p18", "n18"), ("sel1", "p12", "n12"), ("sel2", "p6", "n6"), ("sel3", "inp", "inn")]
SWITCH_PORTS = ["inp", "inn", "p6", "n6", "p12", "n12", "p18", "n18", "sel0", "sel1", "sel2", "sel3", "xp", "xn", "vss"]

DIVIDER_PORTS = ["outp", "outn", "fbp", "fbn", "vss"]


def ladder_tile(name="gt_vga_ladder", w=2850, l=40000, sections=LADDER):
    """The attenuator: a string of matched units from inp to inn with its taps, a dummy at each end.

    The units stand in one row in string order, so each tap pair lies symmetrically about the
    row's centre with the inner sections in the middle.
    """
    return res_ladder_tile(name, LADDER_PORTS, w, l, sections, "inp", "vss")


def switches_tile(name="gt_vga_switches", w=3000, l=500, nf=2):
    """Two NMOS switches for each select pin, from its tap pair to the amplifier's inputs xp and xn.

    The eight switches, each one unit of nf fingers, stand in one row of a ptap ring in mirror
    order, inp p6 p12 p18 and then n18 n12 n6 inn. xp runs over the left half and xn over the
    right half in one lane, and each tap's segment is the mirror image of its twin's.
    """
    left = [(select, plus, "xp") for select, plus, _ in reversed(SETTINGS)]
    right = [(select, minus, "xn") for select, _, minus in SETTINGS]
    groups = {letter: MosGroup(tap, select, out) for letter, (select, tap, out) in zip("abcdefgh", left + right)}
    row = MosRow(w, l, nf, "abcdefgh")
    return segment_tile(name, SWITCH_PORTS, NFET, row, groups, "vss", min(DUMMY_FINGERS, nf))


def divider_tile(name="gt_vga_divider", w=350, l=125000, units=8):
    """The feedback divider: a string of units from each output to a common midpoint, tapped one unit above it.

    The two strings stand in one row as one string from outp to outn through the midpoint, so each
    is the other's mirror about the row's centre.
    """
    sections = [(units - 1, "fbp"), (1, None), (1, "fbn"), (units - 1, "outn")]
    return res_ladder_tile(name, DIVIDER_PORTS, w, l, sections, "outp", "vss")


def builders():
    """The VGA's tiles at the VGA's sizes: its ladder, switches, divider and pairs, and the OTA's
    tiles that its amplifier takes, under names of their own."""
    found = {"gt_vga_ladder": ladder_tile, "gt_vga_switches": switches_tile, "gt_vga_divider": divider_tile,
             "gt_vga_pairs": lambda: amplifier_views()["pair"]}
    for key in AMPLIFIER_TILES:
        found[f"gt_vga_{key}"] = lambda key=key: amplifier_views()[key]
    return found


# The OTA's tiles that the VGA's amplifier draws at its own sizes
AMPLIFIER_TILES = ("sources", "pcascodes", "sinks", "ncascodes", "sense", "diode", "degen", "pbias", "nbias")


@cache
def amplifier_views():
    """The drawing and circuit of each of the amplifier's tiles at the VGA's sizes, drawn once."""
    # Import the block here, because the blocks import this module.
    from garland.blocks.ota import tile_views
    from garland.blocks.vga import AMPLIFIER, NAME

    return tile_views(NAME, AMPLIFIER)
