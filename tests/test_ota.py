"""OTA circuit: sizes, tiles and netlist"""

from collections import Counter

import pytest

from garland.blocks.ota import NFET, PFET, PORTS, OtaSizes, ota_circuit
from garland.build import build
from garland.cells import ota_tiles

def flat_devices(circuit, nets=None):
    """Every kit device of a circuit, its nets mapped up to the top: (kind, d, g, s, b, w, l).

    A net inside a subcircuit is named after the subcircuit, and the top's own nets keep their names.
    """
    prefix = "" if nets is None else f"{circuit.name}."
    nets = nets or {}
    found = []
    for kind, target, terminals, params in circuit.elements:
        mapped = [nets.get(net, prefix + net) for net in terminals]
        if kind == "device":
            found.append((target, *mapped, params["w"], params["l"]))
        else:
            found += flat_devices(target, dict(zip(target.ports, mapped)))
    return found


def matched(devices, left, right):
    """The devices touching net left, with left renamed right; equal to those touching right for a matched pair."""
    pairs = [("fa", "fb"), ("outn", "outp"), ("inp", "inn"), ("ta", "tc"), ("tb", "td"), ("sa", "sb")]
    swap = {left: right, right: left}
    for one, other in pairs:
        swap.update({one: other, other: one})
    mirror = Counter(tuple(swap.get(net, net) for net in device) for device in devices if left in device[1:5])
    return mirror == Counter(device for device in devices if right in device[1:5])


def test_ports_are_those_of_the_pin_table():
    print("reading the OTA's ports")
    assert ota_circuit().ports == PORTS == ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]


def test_every_device_is_a_thick_oxide_mos_on_a_tile():
    print("walking the OTA's hierarchy")
    circuit = ota_circuit()
    assert all(kind == "instance" for kind, *_ in circuit.elements)
    names = [target.name for _, target, _, _ in circuit.elements]
    assert names == ["gt_ota_pair", "gt_ota_sources", "gt_ota_pcascodes", "gt_ota_sinks", "gt_ota_ncascodes",
                     "gt_ota_diode", "gt_ota_sense", "gt_ota_sense", "gt_ota_degen", "gt_ota_pbias", "gt_ota_nbias"]
    assert {device[0] for device in flat_devices(circuit)} == {NFET, PFET}


def test_the_two_sides_are_mirror_images():
    print("comparing the devices on each side of the OTA")
    devices = flat_devices(ota_circuit())
    assert matched(devices, "fa", "fb")
    assert matched(devices, "outn", "outp")


def test_a_resized_finger_on_one_side_breaks_the_match():
    print("resizing one source finger of side A")
    devices = flat_devices(ota_circuit())
    index = next(i for i, device in enumerate(devices) if device[0] == PFET and device[1] == "fa")
    devices[index] = devices[index][:5] + (devices[index][5] + 5, devices[index][6])
    assert not matched(devices, "fa", "fb")


def test_default_sizes():
    print("counting the default OTA's matched devices")
    devices = flat_devices(ota_circuit())
    sizes = OtaSizes()
    gate = sum(w * l for kind, d, g, s, b, w, l in devices if g == "inp") / 1e6
    assert gate == pytest.approx(640)
    assert sum(1 for device in devices if device[1] == "fa" and device[0] == PFET) == 8
    assert sum(1 for device in devices if device[1] == "sa" and device[2] == "cmfb") == 4
    assert sizes.tail_ua == 40


def test_mirror_ratios_are_finger_counts():
    print("checking the currents that the finger counts set")
    devices = flat_devices(ota_circuit(sizes=OtaSizes(tail_ratio=8)))
    reference = sum(1 for device in devices if device[1:3] == ("ibias", "ibias"))
    tail = sum(1 for device in devices if device[1:3] == ("tail", "ibias"))
    source = sum(1 for device in devices if device[1:3] == ("fa", "vbp"))
    sink = sum(1 for device in devices if device[2] == "cmfb" and device[3] == "vss" and device[1] == "sa")
    assert (reference, tail, source, sink) == (2, 16, 16, 8)


@pytest.mark.parametrize("name, value, words", [
    ("pair_w", 415, "pair_w = 415 is outside its range of 420 to 12000"),
    ("source_l", 20005, "source_l = 20005 is outside its range of 500 to 20000"),
    ("sink_l", 495, "sink_l = 495 is outside its range of 500 to 20000"),
    ("tail_ratio", 3, "tail_ratio = 3 is outside its range of 4 to 8"),
    ("tail_ratio", 9, "tail_ratio = 9 is outside its range of 4 to 8"),
    ("tail_ratio", 6, "tail_ratio = 6 must be a multiple of 4"),
    ("pair_units", 2, "pair_units = 2 is outside its range of 4 to 16"),
    ("pair_units", 6, "pair_units = 6 must be a multiple of 4"),
    ("cmfb_nf", 0, "cmfb_nf = 0 is outside its range of 1 to 8"),
    ("degen_w", 1002, "degen_w = 1002 nm is off the 5 nm grid"),
    ("load_l", 4000.0, "load_l = 4000.0 must be a whole number"),
])
def test_a_size_outside_the_design_is_refused(name, value, words):
    print(f"asking for {name} = {value}")
    with pytest.raises(ValueError, match=words):
        OtaSizes(**{name: value})


@pytest.mark.parametrize("name, value", [
    ("pair_w", 420), ("pair_w", 12000), ("source_l", 20000), ("sink_l", 500),
    ("tail_ratio", 4), ("tail_ratio", 8), ("pair_units", 16), ("cmfb_nf", 8),
])
def test_a_size_at_a_bound_is_built(name, value):
    print(f"building the OTA with {name} = {value}")
    assert ota_circuit(sizes=OtaSizes(**{name: value})).spice().count(".subckt") == 11


def test_views_are_built_and_the_netlist_carries_no_multiplier(tmp_path):
    print("building gt_ota's layout and netlist")
    build(tmp_path, ["gt_ota"])
    text = (tmp_path / "netlist" / "gt_ota.spice").read_text()
    assert text.startswith("* gt_ota: generated by garland.build from garland/blocks")
    assert " m=" not in text
    assert ".subckt gt_ota vdd vss inp inn outp outn vcm ibias" in text
    assert (tmp_path / "gds" / "gt_ota.gds").exists()


def tile_devices(draws):
    """Every device of the drawn tiles, with each tile's port nets mapped as gt_ota maps them."""
    found = Counter()
    circuit = ota_circuit()
    for _, target, nets, _ in circuit.elements:
        if target.name in draws:
            _, tile = draws[target.name]()
            mapping = dict(zip(tile.ports, nets))
            for kind, d, g, s_, b, w, l in flat_devices(tile, {port: port for port in tile.ports}):
                found[(kind, mapping.get(d, d), mapping.get(g, g), mapping.get(s_, s_), mapping.get(b, b), w, l)] += 1
    return found


def ota_group_devices(names):
    """Every device of the OTA's groups that the named tiles draw, its nets mapped as the OTA maps them."""
    circuit = ota_circuit()
    found = Counter()
    for _, target, nets, _ in circuit.elements:
        if target.name in names:
            found += Counter(flat_devices(target, dict(zip(target.ports, nets))))
    return found


def test_every_group_of_the_ota_is_a_drawn_tile():
    print("naming the tile of each instance of gt_ota")
    names = {target.name for _, target, _, _ in ota_circuit().elements}
    assert names == set(ota_tiles.TILES)


def test_drawn_tiles_hold_exactly_the_otas_devices():
    print("comparing the ten drawn tiles with the devices of gt_ota")
    assert tile_devices(ota_tiles.TILES) == Counter(flat_devices(ota_circuit()))
    by_size = Counter((kind, w, l) for kind, d, g, s_, b, w, l in tile_devices(ota_tiles.TILES).elements())
    assert by_size == Counter((kind, w, l) for kind, d, g, s_, b, w, l in flat_devices(ota_circuit()))

    # two rows of four units and their end fingers in each array tile, the stacks as drawn
    assert sum(by_size.values()) == 40 + 24 + 12 + 12 + 12 + 2 * 12 + 12 + 4 + 21 + 23


@pytest.mark.parametrize("tile, change", [
    ("gt_ota_sinks", None),
    ("gt_ota_nbias", None),
    ("gt_ota_sources", lambda: ota_tiles.ota_tile("sources", w=7990)),
    ("gt_ota_pbias", lambda: ota_tiles.pbias_tile(diode=(2000, 4400))),
    ("gt_ota_degen", lambda: ota_tiles.degen_tile(size=(505, 3500))),
])
def test_a_tile_left_out_or_resized_is_caught(tile, change):
    print(f"{'leaving out' if change is None else 'resizing'} {tile}")
    tiles = dict(ota_tiles.TILES)
    if change is None:
        del tiles[tile]
    else:
        tiles[tile] = change
    assert tile_devices(tiles) != Counter(flat_devices(ota_circuit()))
