"""The VGA's size scan and the bounds it set"""

from dataclasses import fields, replace

import pytest

from garland.blocks.vga import PORTS, RANGES, VgaSizes, vga_views
from garland.studies import vga_envelope


@pytest.mark.parametrize("changes, words", [
    ({"divider_l": 130005}, "divider_l = 130005 is outside its range of 1000 to 130000"),
    ({"divider_l": 200000}, "divider_l = 200000 is outside its range of 1000 to 130000"),
    ({"switch_nf": 1}, "switch_nf = 1 is outside its range of 2 to 8"),
    ({"switch_nf": 9}, "switch_nf = 9 is outside its range of 2 to 8"),
    ({"switch_nf": 3}, "switch_nf = 3 must be even"),
    ({"switch_nf": 7}, "switch_nf = 7 must be even"),
])
def test_a_size_past_a_new_bound_is_refused_by_name(changes, words):
    print(f"asking for {changes}")
    with pytest.raises(ValueError, match=words):
        VgaSizes(**changes)


def test_the_scan_takes_every_own_size_at_both_bounds():
    print("listing the scan's points for each of the VGA's own sizes")
    names = [item.name for item in fields(VgaSizes) if item.name != "amplifier"]
    assert list(vga_envelope.SCAN.names) == names
    for name in names:
        least, most = RANGES[name]
        found = vga_envelope.SCAN.values(name, 2)
        print(f"{name}: {found}")
        assert found[0] == least and found[-1] == most
    assert vga_envelope.SCAN.values("divider_l", 2) == [1000, 130000]
    assert vga_envelope.SCAN.values("divider_l", 3) == [1000, 65500, 130000]
    assert vga_envelope.SCAN.values("switch_nf", 2) == [2, 4, 6, 8]


def test_the_scan_refuses_a_single_point():
    print("running the scan with --points 1")
    assert vga_envelope.SCAN.main(["--points", "1"]) == 2


def test_the_scan_writes_a_configuration_for_each_layout(tmp_path, monkeypatch):
    print("scanning switch_nf alone into a folder")
    monkeypatch.setattr(vga_envelope, "SCAN", replace(vga_envelope.SCAN, names=("switch_nf",)))
    laid, refused = vga_envelope.SCAN.scan(2, tmp_path)
    assert laid == [f"gt_vga_scan_switch_nf_{count}" for count in (2, 4, 6, 8)] and refused == []
    text = (tmp_path / "vga_envelope.toml").read_text()
    assert text.startswith('include = "signoff/tiles.limits.toml"\nname = "vga_envelope"\n')
    assert text.count(f'ports = "{" ".join(PORTS)}"') == 4
    for name in laid:
        assert (tmp_path / "gds" / f"{name}.gds").exists() and (tmp_path / "netlist" / f"{name}.spice").exists()


BOUNDS = [(name, value) for name in RANGES for value in RANGES[name]]


@pytest.mark.parametrize("name, value", BOUNDS)
def test_every_bound_of_the_vgas_own_sizes_is_laid_out(name, value):
    print(f"laying out gt_vga with {name} = {value}")
    drawing, circuit = vga_views("gt_vga", VgaSizes(**{name: value}))
    assert len(drawing.instances) == 14 and circuit.ports == PORTS
