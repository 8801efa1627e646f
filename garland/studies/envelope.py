"""Size scans of a block's layout"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from garland.array import snap
from garland.build import write_cell


@dataclass(frozen=True)
class Scan:
    """A block laid out with one size at a time over its range, the others at the design's values.

    study names the module and the configuration it writes, prefix starts the name of every layout,
    bounds gives the least and most value of a size, views returns a size set's layout and circuit,
    and steps holds the counts that take only multiples of a step.
    """

    study: str
    block: str
    prefix: str
    sizes: type
    names: tuple
    bounds: object
    views: object
    ports: str
    steps: dict = field(default_factory=dict)

    def values(self, name, points):
        """Both bounds of a size and points evenly between them, on the 5 nm grid; every count of a count."""
        least, most = self.bounds(name)
        if name in self.steps:
            return [value for value in range(least, most + 1) if value % self.steps[name] == 0]
        if not name.endswith(("_w", "_l")):
            return list(range(least, most + 1))
        step = (most - least) / (points - 1)
        return sorted({snap(least + index * step) for index in range(points)})

    def scan(self, points, root=None):
        """Lay out the block with each size at each of its points and the others at the design's values.

        Returns the names laid out and (size, value, reason) for each refusal. Where root is given,
        each layout and netlist is written under it, with a configuration for their DRC and LVS.
        """
        laid, refused = [], []
        for size in self.names:
            for value in self.values(size, points):
                name = f"{self.prefix}_{size}_{value}"
                try:
                    drawing, circuit = self.views(name, self.sizes(**{size: value}))
                except ValueError as error:
                    refused.append((size, value, str(error)))
                    continue
                laid.append(name)
                if root:
                    write_cell(root, name, drawing, circuit, f"* {name}: written by garland.studies.{self.study}")
        if root:
            self.configure(root, laid)
        return laid, refused

    def configure(self, root, laid):
        """Write the configuration for the DRC and LVS of every layout under root."""
        cells = ", ".join(f'"{name}"' for name in laid)
        text = (f'include = "signoff/tiles.limits.toml"\nname = "{self.study}"\n[library]\ncells = [{cells}]\n'
                f'layout = "{root}/gds/{{cell}}.gds"\nschematic = "{root}/netlist/{{cell}}.spice"\n')
        text += "".join(f'\n[[cell]]\nname = "{name}"\nports = "{self.ports}"\n' for name in laid)
        Path(root, f"{self.study}.toml").write_text(text)

    def main(self, argv=None):
        parser = argparse.ArgumentParser(description=f"Lay out {self.block} over the range of each size")
        parser.add_argument("--points", type=int, default=2,
                            help="points a size, both bounds included (2: the bounds alone)")
        parser.add_argument("--out", help="write each layout and a configuration for its DRC and LVS under this folder")
        args = parser.parse_args(argv)
        if args.points < 2:
            print(f"{self.study}: --points must be at least 2, for both bounds", file=sys.stderr)
            return 2
        laid, refused = self.scan(args.points, args.out)
        print(f"{len(laid)} sizes laid out, {len(refused)} refused")
        for name, value, reason in refused:
            print(f"  {name} = {value}: {reason}")
        if args.out:
            print(f"signoff run {Path(args.out, f'{self.study}.toml')} --only drc,lvs   (from the project's root)")
        return 0
