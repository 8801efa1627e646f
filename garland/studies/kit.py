"""The kit's model files as signoff loads them"""

import os
from pathlib import Path

# Passive corner: the name of its parameter files and of its rescap files
PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def model_files(process, passives="typical"):
    """The combined model set of one process and passive corner, in signoff's order."""
    parameters, rescap = PASSIVES[passives]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    return files


def kit_path():
    """The kit under PDK_ROOT, named by PDK or else sky130A."""
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / os.environ.get("PDK", "sky130A")
