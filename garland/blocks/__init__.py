"""Blocks built from the tiles"""

from garland.blocks import ota, vga

BLOCKS = {ota.NAME: ota.ota_views}

# Blocks whose circuit is built but whose layout is not drawn yet
SCHEMATICS = {vga.NAME: vga.vga_circuit}
