"""Blocks built from the tiles"""

from garland.blocks import ota

BLOCKS = {ota.NAME: ota.ota_views}
