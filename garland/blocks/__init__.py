"""Blocks built from the tiles"""

from garland.blocks import ota, vga

BLOCKS = {ota.NAME: ota.ota_views, vga.NAME: vga.vga_views}
