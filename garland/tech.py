"""SKY130 layers and rule values"""

# Layout units are integer nanometres on the 5 nm manufacturing grid
DBU_UM = 0.001
GRID = 5

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "nwell": (64, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "rpm": (86, 20),
    "boundary": (235, 4),
}

# Cut layers keep their own shapes, every other layer is merged on output
CUT_LAYERS = {"licon", "mcon", "via1", "via2"}

# Rule values in nm, keyed by the rule's name in the kit's decks
RULES = {
    "diff/tap.14": 290,         # thick-oxide diffusion width
    "diff/tap.15a": 300,        # thick-oxide diffusion spacing
    "diff/tap.15b": 370,        # thick-oxide N+ diffusion to P+ tap
    "poly.2": 210,              # poly spacing
    "poly.4": 75,               # poly on field to diffusion
    "poly.7": 250,              # diffusion past the gate
    "poly.8": 130,              # gate past the diffusion
    "poly.9": 480,              # poly resistor to diffusion or tap
    "poly.13": 500,             # thick-oxide gate length
    "licon.1": 170,             # contact size
    "licon.1b": 190,            # poly resistor contact width
    "licon.1c": 2000,           # poly resistor contact length
    "licon.2": 170,             # contact spacing
    "licon.5a": 40,             # diffusion around a contact
    "licon.5c": 60,             # diffusion around a contact, one pair of sides
    "licon.8": 50,              # poly around a contact
    "licon.8a": 80,             # poly around a contact, one pair of sides
    "licon.9": 110,             # poly contact to psdm
    "licon.11": 55,             # diffusion contact to gate
    "licon.14": 190,            # poly contact to diffusion
    "licon.15": 100,            # npc around a poly contact
    "li.1": 170,                # li width
    "li.3": 170,                # li spacing
    "li.5": 80,                 # li around a contact, one pair of sides
    "ct.1": 170,                # mcon size
    "ct.2": 190,                # mcon spacing
    "m1.1": 140,                # met1 width
    "m1.2": 140,                # met1 spacing
    "m1.4": 30,                 # met1 around mcon
    "m1.5": 60,                 # met1 around mcon, one pair of sides
    "via.1a": 150,              # via size
    "via.2": 170,               # via spacing
    "via.4a": 55,               # met1 around via
    "via.5a": 85,               # met1 around via, one pair of sides
    "m2.1": 140,                # met2 width
    "m2.2": 140,                # met2 spacing
    "m2.4": 55,                 # met2 around via
    "m2.5": 85,                 # met2 around via, one pair of sides
    "via2.1a": 200,             # via2 size
    "via2.2": 200,              # via2 spacing
    "via2.4": 40,               # met2 around via2
    "m3.1": 300,                # met3 width
    "m3.2": 300,                # met3 spacing
    "m3.4": 65,                 # met3 around via2
    "via2.5": 85,               # met3 around via2, one pair of sides
    "npc.1": 270,               # npc width
    "nsd.5a": 125,              # nsdm around N+ diffusion
    "nsd.5b": 125,              # nsdm around N+ tap
    "psd.5a": 125,              # psdm around P+ diffusion
    "psd.5b": 125,              # psdm around P+ tap
    "diff/tap.17": 330,         # nwell around thick-oxide P+ diffusion
    "diff/tap.19": 330,         # nwell around thick-oxide N+ tap
    "hvntm.4": 185,             # hvntm around thick-oxide N+ diffusion
    "hvi.2a": 185,              # hvi around thick-oxide diffusion and tap
    "rpm.1a": 1270,             # rpm width
    "rpm.3": 200,               # rpm around a poly resistor
}


def rule(name):
    """Return a rule value in nm."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in garland.tech") from None


def um(value):
    """Convert micrometres to nm, refusing a value off the grid."""
    units = round(value * 1000)
    if abs(units - value * 1000) > 1e-6 or units % GRID:
        raise ValueError(f"{value} um is not on the {GRID} nm grid")
    return units


def snap_up(value):
    """Round nm up to the grid."""
    return -(-value // GRID) * GRID
