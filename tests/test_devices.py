"""Finger group limits and the grid"""

import pytest

from garland.devices import mos_fingers
from garland.geometry import Drawing
from garland.ring import tap_ring, tap_strip
from garland.tech import um

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def test_length_under_half_a_micron_is_refused():
    mos_fingers(NFET, um(1), um(0.5), 2)
    with pytest.raises(ValueError, match="gate length 0.495 um is under"):
        mos_fingers(NFET, um(1), um(0.495), 2)


def test_width_under_the_model_least_is_refused():
    mos_fingers(NFET, um(0.42), um(1), 2)
    with pytest.raises(ValueError, match="finger width 0.415 um is under the model's least of 0.42 um"):
        mos_fingers(NFET, um(0.415), um(1), 2)


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        mos_fingers("nokit", um(1), um(1), 2)


def test_no_fingers_is_refused():
    with pytest.raises(ValueError, match="finger count 0"):
        mos_fingers(NFET, um(1), um(1), 0)


def test_off_grid_values_are_refused():
    with pytest.raises(ValueError, match="not on the 5 nm grid"):
        um(0.502)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Drawing().rect("met1", 0, 0, 1002, 500)
    with pytest.raises(KeyError, match="unknown layer"):
        Drawing().rect("nolayer", 0, 0, 1000, 500)


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError, match="unknown ring 'nokit'"):
        tap_ring("nokit", 0, 0, 10000, 10000, "vss")
    with pytest.raises(ValueError, match="unknown ring 'nokit'"):
        tap_strip("nokit", 0, 0, 10000, 410)
