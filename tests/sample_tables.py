"""Made-up sample tables of the OTA's metamodel"""

import math
import random

from garland.metamodel.inputs import FIGURES, INPUTS, from_unit
from garland.metamodel.sample import write_table


def smooth(point):
    """Figures that move smoothly with every input, near the OTA's own."""
    u = {item.name: 2 * (point[item.name] - item.least) / (item.most - item.least) - 1 for item in INPUTS}
    return {"gain_db": 78 + 3 * u["pair_l"] + 2 * math.tanh(u["ncascode_l"]) - 1.5 * u["ibias_ua"] + 0.5 * u["pair_w"] * u["pair_l"],
            "gbw_mhz": 2 * point["ibias_ua"] * (1 + 0.1 * u["pair_w"] - 0.15 * u["pair_l"] - 0.05 * u["source_l"]),
            "pm_deg": 68 - 4 * u["pair_w"] + 3 * u["ncascode_l"] - u["pair_l"] ** 2,
            "idd_ua": 14.7 * point["ibias_ua"] + 0.3 * u["pair_w"]}


def reference_only(point):
    """Figures that follow the reference current alone."""
    ibias = point["ibias_ua"]
    return {"gain_db": 80 - 0.5 * ibias, "gbw_mhz": 2 * ibias, "pm_deg": 60 + 0.8 * ibias, "idd_ua": 14.7 * ibias}


def rows(figures=smooth, training=120, held_out=40, failed=(), seed=3):
    """Rows of both sets at random points; the training indices in failed carry a failure and no figures."""
    generator = random.Random(seed)
    found = []
    for set_name, count in (("train", training), ("test", held_out)):
        for index in range(count):
            point = from_unit([generator.random() for _ in INPUTS])
            row = {"set": set_name, "index": index, **point, "netlist": "schematic", "status": "ok", **figures(point)}
            if set_name == "train" and index in failed:
                row.update({name: None for name in FIGURES}, status="ac: ngspice exited with 1")
            found.append(row)
    return found


def table(path, **options):
    write_table(rows(**options), path)
    return path
