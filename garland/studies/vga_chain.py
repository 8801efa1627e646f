"""gt_vga driving gt_ota"""

import argparse
import sys

from garland.blocks.ota import ota_circuit
from garland.blocks.vga import vga_circuit
from garland.studies.kit import kit_path
from garland.studies.ota_point import corners, header, parse, run
from garland.studies.vga_point import LIMITS, RUN, SETTINGS

# The OTA's inputs are gates, so they may move the VGA's gain by no more than this
TOLERANCE_DB = 0.01


def write_netlists():
    """Both blocks' schematics in one file beside the study's runs."""
    RUN.mkdir(parents=True, exist_ok=True)
    netlist = RUN / "chain.spice"
    text = vga_circuit().spice("* gt_vga: written by garland.studies.vga_chain")
    text += ota_circuit().spice("* gt_ota: written by garland.studies.vga_chain")
    netlist.write_text(text)
    return netlist.resolve()


def chain_deck(kit, corner, netlist, loaded):
    """The VGA with 2 pF on each output and, where loaded, gt_ota's inputs on its outputs.

    Each setting prints the VGA's gain at 1 kHz and its output common mode. Each block takes its
    own 10 uA reference, and both share vcm; the OTA's outputs carry 2 pF each.
    """
    lines = [header(kit, corner), f".include {netlist}",
             ".param s0 = 1 s1 = 0 s2 = 0 s3 = 0",
             "xvga vdd 0 inp inn vp vn vcm ibias_vga sel0 sel1 sel2 sel3 gt_vga",
             "vsupply vdd 0 {vdd}", "vref vcm 0 {vdd / 2}", "iref_vga vdd ibias_vga 10u",
             "cvp vp 0 2p", "cvn vn 0 2p", "vinp inp vcm dc 0 ac 0.5", "vinn inn vcm dc 0 ac -0.5"]
    if loaded:
        lines += ["xota vdd 0 vp vn outp outn vcm ibias_ota gt_ota", "iref_ota vdd ibias_ota 10u",
                  "coutp outp 0 2p", "coutn outn 0 2p"]
    lines += [f"vsel{index} sel{index} 0 {{vdd * s{index}}}" for index in SETTINGS]
    lines += [".control", "set num_threads=1"]
    for setting in SETTINGS:
        lines += [f"alterparam s{index} = {1 if index == setting else 0}" for index in SETTINGS]
        lines += ["reset", "op", "let cm = (v(vp) + v(vn)) / 2", f'echo "cm{setting}_v = $&cm"',
                  "ac lin 1 1k 1k", "let gain = db(v(vp) - v(vn))", f'echo "gain{setting}_db = $&gain"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(alone, loaded, tolerance=TOLERANCE_DB):
    """Each setting's loaded gain less the gain alone, the largest difference and whether it is within the tolerance."""
    if len(alone) != len(loaded) or not alone:
        raise ValueError(f"{len(alone)} gains alone against {len(loaded)} loaded")
    differences = [after - before for before, after in zip(alone, loaded)]
    worst = max(differences, key=abs)
    return differences, worst, abs(worst) <= tolerance


def chain(corner_name):
    """The VGA's gains and output common mode with and without gt_ota on its outputs."""
    corner = corners(LIMITS)[corner_name]
    netlist = write_netlists()
    names = [f"{kind}{setting}_{unit}" for kind, unit in (("gain", "db"), ("cm", "v")) for setting in SETTINGS]
    found = {}
    for loaded in (False, True):
        tag = f"vga_chain_{'loaded' if loaded else 'alone'}_{corner_name}"
        found[loaded] = parse(run(chain_deck(kit_path(), corner, netlist, loaded), tag), names)
    gains = {loaded: [found[loaded][f"gain{setting}_db"][0] for setting in SETTINGS] for loaded in found}
    differences, worst, agrees = compare(gains[False], gains[True])
    for setting, difference in zip(SETTINGS, differences):
        print(f"sel{setting}: gt_vga {gains[False][setting]:.4f} dB alone, {gains[True][setting]:.4f} dB into gt_ota, "
              f"difference {difference:+.4f} dB, output common mode {found[True][f'cm{setting}_v'][0]:.4f} V")
    print(f"largest difference {worst:+.4f} dB, {'within' if agrees else 'outside'} {TOLERANCE_DB:g} dB")
    return agrees


def main(argv=None):
    parser = argparse.ArgumentParser(description="gt_vga driving gt_ota's inputs, on the schematics.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.corner not in corners(LIMITS):
        print(f"vga_chain: no corner {args.corner!r} in {LIMITS}", file=sys.stderr)
        return 2
    return 0 if chain(args.corner) else 1


if __name__ == "__main__":
    sys.exit(main())
