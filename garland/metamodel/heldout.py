"""Held-out figures of the OTA's behavioural view"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from garland.metamodel.inputs import DESIGN, FIGURES, INPUTS
from garland.metamodel.sample import TABLE, read_table
from garland.metamodel.score import baseline, r_squared, split
from garland.metamodel.verilog import MODULE

RUN = Path("build/metamodel/heldout")
OSDI = Path("build/models/gt_ota_behavioural.osdi")
SHORT = {"gain_db": "gain", "gbw_mhz": "gbw", "pm_deg": "pm", "idd_ua": "idd"}
VICM = 1.6

LINE = re.compile(r"(gain_db|gbw_mhz|pm_deg|idd_ua)_(\d+) = (\S*)")
FAILURE = re.compile(r"\berror\b|\baborted\b|\bfailed\b", re.IGNORECASE)

# Each point is the OTA's ac deck around the model, with the dc deck's supply meter
FIXTURE = """\
.subckt held_out_point vdd vcm cm test {parameters}
vmeter vdd supply 0
nmodel supply 0 inp inn outp outn vcm ibias gt_ota_model {instance} cload={{cload}}
iref supply ibias {{ibias_ua * 1e-6}}
cloadp outp 0 {{cload}}
cloadn outn 0 {{cload}}
eout od 0 outp outn 1
rlow od odl 1e6
clow odl 0 1
ep1 inp p1 test 0 0.5
ep2 p1 cm odl 0 -0.5
en1 inn n1 test 0 -0.5
en2 n1 cm odl 0 0.5
.ends
"""


def deck(points, header, netlist):
    """One deck that simulates the model at every point at once, each in its own fixture."""
    names = [item.name for item in INPUTS]
    lines = [f"* {MODULE} at {len(points)} held-out points", f".include {header}", f".include {netlist}",
             f".model gt_ota_model {MODULE}", ".param cload = 2p", "",
             FIXTURE.format(parameters=" ".join(f"{name}={DESIGN[name]}" for name in names),
                            instance=" ".join(f"{name}={{{name}}}" for name in names[:-1])),
             "vsupply vdd 0 {vdd}", "vref vcm 0 {vdd / 2}", f"vic cm 0 {VICM}", "vtest test 0 dc 0 ac 1"]
    for index, point in enumerate(points):
        lines.append(f"x{index} vdd vcm cm test held_out_point " + " ".join(f"{name}={point[name]}" for name in names))

    # Measure the supply current, then the ac deck's figures
    lines += ["", ".control", "set numdgt=10", "op"]
    for index in range(len(points)):
        lines += [f"let idd_ua_{index} = i(v.x{index}.vmeter) * 1e6", f'echo "idd_ua_{index} = $&idd_ua_{index}"']
    lines.append("ac dec 20 1 1g")
    for index in range(len(points)):
        lines += [f"let vod_{index} = v(x{index}.outp) - v(x{index}.outn)",
                  f"let mag_{index} = db(vod_{index})",
                  f"let phase_{index} = 180 / pi * cph(vod_{index})",
                  f"meas ac gain_{index} find mag_{index} at=10",
                  f"meas ac unity_{index} when mag_{index}=0",
                  f"meas ac phase_unity_{index} find phase_{index} at=unity_{index}",
                  f"let gbw_mhz_{index} = unity_{index} / 1e6",
                  f"let pm_deg_{index} = 180 + phase_unity_{index}",
                  f'echo "gain_db_{index} = $&gain_{index}"',
                  f'echo "gbw_mhz_{index} = $&gbw_mhz_{index}"',
                  f'echo "pm_deg_{index} = $&pm_deg_{index}"',
                  f"unlet vod_{index} mag_{index} phase_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, count):
    """Each figure at each of count points, refusing an error, a failed measure, a garbled value or a gap."""
    found = {name: [None] * count for name in FIGURES}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"ngspice reports {line.strip()[:80]!r}")
        match = LINE.fullmatch(line.strip())
        if not match:
            continue
        name, index = match[1], int(match[2])
        try:
            value = float(match[3])
        except ValueError:
            raise ValueError(f"cannot read {name} of point {index}: {match[3]!r}") from None
        if index >= count or not math.isfinite(value):
            raise ValueError(f"{name} of point {index} is {match[3]}, for {count} points")
        found[name][index] = value
    for name, values in found.items():
        if None in values:
            raise ValueError(f"ngspice gave no {name} for point {values.index(None)} of {count}")
    return found


def judge(sets, simulated):
    """The figures that the bench prints: held-out R-squared of the model and of the straight line, and the verdict."""
    figures = {}
    for name in FIGURES:
        figures[f"r2_{SHORT[name]}"] = r_squared([row[name] for row in sets.held_out], simulated[name])
    for name in FIGURES:
        figures[f"baseline_r2_{SHORT[name]}"] = baseline(sets, name)
    figures["gbw_beats_baseline"] = int(figures["r2_gbw"] > figures["baseline_r2_gbw"])
    return figures


def surroundings(folder, osdi):
    """The header, netlist and ngspice start-up of a run: signoff's, or made here for a run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ

    from garland.studies.kit import kit_path
    from garland.studies.ota_point import corners, header

    kit = kit_path()
    (folder / ".spiceinit").write_text((kit / "libs.tech/ngspice/spinit").read_text()
                                       + f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    (folder / "header.spice").write_text(header(kit, corners()["tt"]))
    (folder / "cells.spice").write_text("* no cells\n")
    return "header.spice", "cells.spice", dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Simulate the behavioural view at the held-out points and score it.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--osdi", default=str(OSDI), help="the compiled view, for a run outside signoff")
    args = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", RUN))
    if "SIGNOFF_DIR" not in os.environ:
        shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sets = split(read_table(args.table))
    except (OSError, ValueError) as error:
        print(f"heldout: {error}", file=sys.stderr)
        return 1
    print(f"held-out set of {args.table}: {len(sets.held_out)} ok points, {sets.failed_held_out} failed and left out")

    # Simulate every held-out point in one ngspice run
    header, netlist, environment = surroundings(folder, args.osdi)
    (folder / "heldout.sp").write_text(deck(sets.held_out, header, netlist))
    print(f"running ngspice on {folder / 'heldout.sp'}", flush=True)
    done = subprocess.run(["ngspice", "-b", "heldout.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "heldout.log").write_text(done.stdout + done.stderr)
    try:
        if done.returncode:
            raise ValueError(f"ngspice exited with {done.returncode}")
        simulated = parse(done.stdout + "\n" + done.stderr, len(sets.held_out))
    except ValueError as error:
        print(f"heldout: {error}; see {folder / 'heldout.log'}", file=sys.stderr)
        return 1

    # Print the figures, and fail where the network does no better than a line for GBW
    figures = judge(sets, simulated)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures["gbw_beats_baseline"]:
        print(f"heldout: the model's held-out R-squared for GBW, {figures['r2_gbw']:.4f}, does not beat "
              f"{figures['baseline_r2_gbw']:.4f} of a line in ibias_ua alone", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
