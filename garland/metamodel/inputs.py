"""Inputs of the OTA's metamodel"""

from dataclasses import dataclass

from garland.array import snap
from garland.blocks.ota import OtaSizes


@dataclass(frozen=True)
class Input:
    """One input of the metamodel: its name, unit, range and the OtaSizes field it sets, if any."""

    name: str
    unit: str
    least: float
    most: float
    field: str = None


# The five inputs, each range inside what OtaSizes and the OTA's layout accept
INPUTS = (
    Input("pair_w", "nm", 6000, 12000, "pair_w"),
    Input("pair_l", "nm", 2000, 6000, "pair_l"),
    Input("source_l", "nm", 4000, 12000, "source_l"),
    Input("ncascode_l", "nm", 500, 2000, "ncascode_l"),
    Input("ibias_ua", "uA", 6.0, 14.0),
)
NAMES = tuple(item.name for item in INPUTS)

# The figures that the metamodel predicts, as the OTA's ac and dc decks print them
FIGURES = ("gain_db", "gbw_mhz", "pm_deg", "idd_ua")

# The signed-off design as a point of the inputs
DESIGN = {"pair_w": OtaSizes().pair_w, "pair_l": OtaSizes().pair_l, "source_l": OtaSizes().source_l,
          "ncascode_l": OtaSizes().ncascode_l, "ibias_ua": 10.0}


def check_point(point):
    """Refuse a point that lacks an input, has one too many, or lies outside a range, naming the input and bound."""
    missing, extra = set(NAMES) - set(point), set(point) - set(NAMES)
    if missing or extra:
        raise ValueError(f"a point takes the inputs {', '.join(NAMES)}; missing {sorted(missing)}, extra {sorted(extra)}")
    for item in INPUTS:
        value = point[item.name]
        if not item.least <= value <= item.most:
            raise ValueError(f"{item.name} = {value:g} {item.unit} is outside its range of {item.least:g} to "
                             f"{item.most:g} {item.unit}")
    return point


def from_unit(row):
    """A point from a row of numbers in [0, 1], the sizes snapped to the 5 nm grid."""
    if len(row) != len(INPUTS):
        raise ValueError(f"a row of {len(row)} numbers for {len(INPUTS)} inputs")
    point = {}
    for item, value in zip(INPUTS, row):
        if not 0 <= value <= 1:
            raise ValueError(f"{item.name}: {value} lies outside the unit interval")
        scaled = item.least + value * (item.most - item.least)
        point[item.name] = snap(scaled) if item.field else round(scaled, 4)
    return check_point(point)


def sizes(point):
    """The OtaSizes of a point, the design's values elsewhere."""
    check_point(point)
    return OtaSizes(**{item.field: int(point[item.name]) for item in INPUTS if item.field})
