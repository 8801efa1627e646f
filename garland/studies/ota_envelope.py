"""Size scan of the OTA's layout"""

import argparse
import sys
from dataclasses import fields
from pathlib import Path

from garland.array import snap
from garland.blocks.ota import OtaSizes, bounds, ota_views
from garland.build import write_cell

PORTS = "vdd vss inp inn outp outn vcm ibias"


def values(name, points):
    """Both bounds of a size and points evenly between them, on the 5 nm grid; every count of a count."""
    least, most = bounds(name)
    if name in ("pair_units", "tail_ratio"):
        return [value for value in range(least, most + 1) if value % 4 == 0]
    if not name.endswith(("_w", "_l")):
        return list(range(least, most + 1))
    step = (most - least) / (points - 1)
    return sorted({snap(least + index * step) for index in range(points)})


def scan(points, root=None):
    """Lay out the OTA with each size at each of its points and the others at the design's values.

    Returns the names laid out and (size, value, reason) for each refusal. Where root is given,
    each layout and netlist is written under it, with a configuration for their DRC and LVS.
    """
    laid, refused = [], []
    for item in fields(OtaSizes):
        for value in values(item.name, points):
            name = f"gt_scan_{item.name}_{value}"
            try:
                drawing, circuit = ota_views(name, OtaSizes(**{item.name: value}))
            except ValueError as error:
                refused.append((item.name, value, str(error)))
                continue
            laid.append(name)
            if root:
                write_cell(root, name, drawing, circuit, f"* {name}: written by garland.studies.ota_envelope")
    if root:
        cells = ", ".join(f'"{name}"' for name in laid)
        text = (f'include = "signoff/tiles.limits.toml"\nname = "ota_envelope"\n[library]\ncells = [{cells}]\n'
                f'layout = "{root}/gds/{{cell}}.gds"\nschematic = "{root}/netlist/{{cell}}.spice"\n')
        text += "".join(f'\n[[cell]]\nname = "{name}"\nports = "{PORTS}"\n' for name in laid)
        Path(root, "ota_envelope.toml").write_text(text)
    return laid, refused


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lay out gt_ota over the range of each size")
    parser.add_argument("--points", type=int, default=2, help="points a size, both bounds included (2: the bounds alone)")
    parser.add_argument("--out", help="write each layout and a configuration for its DRC and LVS under this folder")
    args = parser.parse_args(argv)
    if args.points < 2:
        print("ota_envelope: --points must be at least 2, for both bounds", file=sys.stderr)
        return 2
    laid, refused = scan(args.points, args.out)
    print(f"{len(laid)} sizes laid out, {len(refused)} refused")
    for name, value, reason in refused:
        print(f"  {name} = {value}: {reason}")
    if args.out:
        print(f"signoff run {Path(args.out, 'ota_envelope.toml')} --only drc,lvs   (from the project's root)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
