"""Size scan of the VGA's layout"""

import sys

from garland.blocks.vga import RANGES, VgaSizes, vga_views
from garland.studies.envelope import Scan

PORTS = "vdd vss inp inn outp outn vcm ibias sel0 sel1 sel2 sel3"

# The VGA's own sizes, not the amplifier's
SCAN = Scan("vga_envelope", "gt_vga", "gt_vga_scan", VgaSizes, tuple(RANGES), RANGES.get, vga_views, PORTS,
            {"switch_nf": 2})


if __name__ == "__main__":
    sys.exit(SCAN.main())
