"""Size scan of the OTA's layout"""

import sys
from dataclasses import fields

from garland.blocks.ota import OtaSizes, bounds, ota_views
from garland.studies.envelope import Scan

PORTS = "vdd vss inp inn outp outn vcm ibias"

SCAN = Scan("ota_envelope", "gt_ota", "gt_scan", OtaSizes, tuple(item.name for item in fields(OtaSizes)), bounds,
            ota_views, PORTS, {"pair_units": 4, "tail_ratio": 4})


def values(name, points):
    return SCAN.values(name, points)


def scan(points, root=None):
    return SCAN.scan(points, root)


def main(argv=None):
    return SCAN.main(argv)


if __name__ == "__main__":
    sys.exit(main())
