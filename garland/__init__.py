"""Matched layout tiles for the SKY130 thick-oxide devices."""

__version__ = "0.1.0"
