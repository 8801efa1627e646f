"""Operating point of gt_ota: device headroom and the GBW hand figure"""

import argparse
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from garland.blocks.ota import NFET, ota_circuit
from garland.studies.kit import kit_path, model_files

RUN = Path("build/study/ota_point")
LIMITS = Path("signoff/ota.limits.toml")
AC_BENCH = Path("benches/ota/ac.sp")
CMLOOP_BENCH = Path("benches/ota/cmloop.sp")
CLOAD = 2e-12
SWINGS = (-1.0, 0.0, 1.0)

# Load the kit's combined model set exactly as signoff does for each corner
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")

RESULT = re.compile(r"([a-z][a-z0-9_]*) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
FAILURE = re.compile(r"\berror\b|\baborted\b", re.IGNORECASE)


def corners(path=LIMITS):
    """The corners of the OTA's locked limits, by name."""
    found = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text()).get("corner", [])}
    if not found:
        raise ValueError(f"no [[corner]] in {path}")
    return found


def header(kit, corner):
    """Model includes, temperature and supply of one corner."""
    lines = [f"* gt_ota at {corner['name']}: written by garland.studies.ota_point"]
    lines += [f".param {switch}" for switch in SWITCHES]
    files = model_files(corner["process"], corner.get("res", "typical"))
    lines += [f".include {kit}/libs.tech/combined/{name}" for name in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def roles(circuit):
    """One device of each role, as (role, ngspice vector prefix).

    A role is a tile and the drain, gate and source nets. Dummies (drain on source) and the
    CMFB's degeneration devices (gate on vdd, in triode by design) are left out.
    """
    found = []
    for top_index, (_, tile, nets, _) in enumerate(circuit.elements, 1):
        seen = set()
        mos_index = 0
        for kind, target, terminals, _ in tile.elements:
            if kind != "device" or "fet" not in target:
                continue
            mos_index += 1
            drain, gate, source = terminals[:3]
            if drain == source or gate == "vdd" or (drain, gate, source) in seen:
                continue
            seen.add((drain, gate, source))
            model = "msky130_fd_pr__" + ("nfet" if target == NFET else "pfet") + "_g5v0d10v5"
            role = f"{tile.name.removeprefix(circuit.name + '_')}:{drain}/{gate}/{source}"
            found.append((role, f"@m.xdut.x{top_index}.xm{mos_index}.{model}"))
    return found


def pair_gm_vectors(circuit):
    """The gm vector of every finger on side A of the input pair."""
    pair = circuit.elements[0][1]
    vectors = []
    mos_index = 0
    for kind, target, terminals, _ in pair.elements:
        mos_index += 1
        if terminals[:2] == ["da", "ga"]:
            vectors.append(f"@m.xdut.x1.xm{mos_index}.msky130_fd_pr__nfet_g5v0d10v5[gm]")
    return vectors


def fixture(vicm, reference="cm", ac=False, drive=False):
    """The cell, its supplies and inputs, with the differential output set by parameter vset.

    The inputs sit at the common mode of vic, or at vcm when reference is "vcm". For an AC run
    the outputs carry their 2 pF, the feedback runs through a lowpass of 1e6 s so that the loop
    is open at every frequency of the sweep, and drive puts the AC test signal on vset.
    """
    feedback = "odl" if ac else "od"
    lines = [
        f".param vset = 0 vicm = {vicm}",
        "xdut vdd 0 inp inn outp outn vcm ibias gt_ota",
        "vsupply vdd 0 {vdd}",
        "vref vcm 0 {vdd / 2}",
        "iref vdd ibias 10u",
        "vic cm 0 {vicm}",
        "vset set 0 dc {vset}" + (" ac 1" if drive else ""),
        "eout od 0 outp outn 1",
        "ep1 inp p1 set 0 0.5",
        f"ep2 p1 {reference} {feedback} 0 -0.5",
        "en1 inn n1 set 0 -0.5",
        f"en2 n1 {reference} {feedback} 0 0.5",
    ]
    if ac:
        lines += ["cloadp outp 0 2p", "cloadn outn 0 2p", "rlow od odl 1e6", "clow odl 0 1"]
    return "\n".join(lines) + "\n"


def headroom_deck(kit, corner, netlist, found, vicm=1.6):
    """Saturation margin |vds| - |vdsat| of every role at each differential output of SWINGS."""
    lines = [header(kit, corner), f".include {netlist}", fixture(vicm), ".control", "set num_threads=1"]
    for step, swing in enumerate(SWINGS):
        lines += [f"alterparam vset = {swing}", "reset", "op"]
        lines.append(f"let output_{step} = v(outp) - v(outn)")
        lines.append(f'echo "output_{step} = $&output_{step}"')
        lines.append(f"let common_{step} = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000")
        lines.append(f'echo "common_{step} = $&common_{step}"')
        for index, (_, vector) in enumerate(found):
            name = f"margin_{index}_{step}"
            lines.append(f"let {name} = abs({vector}[vds]) - abs({vector}[vdsat])")
            lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gm_deck(kit, corner, netlist, vectors, vicm=1.6):
    """The gm of side A of the input pair at the balanced operating point."""
    total = " + ".join(vectors)
    lines = [header(kit, corner), f".include {netlist}", fixture(vicm), ".control", "set num_threads=1", "op",
             f"let gm_pair = {total}", 'echo "gm_pair = $&gm_pair"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(kit, corner, netlist, deck):
    """A bench deck of the project as signoff runs it: the corner, the cell, then the deck less its title."""
    body = Path(deck).read_text().split("\n", 1)[1]
    return header(kit, corner) + f".include {netlist}\n" + body


def parse(text, names):
    """The value of every name in the ngspice output, refusing an error, a garbled line or a gap."""
    values = {}
    for line in text.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"ngspice reports {line.strip()!r}")
        words = line.split("=")[0].strip()
        if words not in names:
            continue
        match = RESULT.fullmatch(line.strip())
        if not match:
            raise ValueError(f"cannot read ngspice line {line.strip()!r}")
        values.setdefault(match[1], []).append(float(match[2]))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"ngspice gave no value for {len(missing)} of {len(names)} names, first {missing[0]}")
    return values


def least_margins(found, values):
    """Each role's least margin over the swing, least first."""
    margins = []
    for index, (role, _) in enumerate(found):
        steps = [values[f"margin_{index}_{step}"][0] for step in range(len(SWINGS))]
        margins.append((min(steps), role))
    return sorted(margins)


def run(deck, tag):
    """Run one deck in a fresh folder with the kit's spinit, and return what it printed."""
    kit = kit_path()
    if not (kit / "libs.tech/combined").is_dir():
        raise SystemExit(f"ota_point: no SKY130 model set under {kit}; set PDK_ROOT and PDK")
    folder = RUN / tag
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech/ngspice/spinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    print(f"running ngspice on {folder / 'run.sp'}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"ota_point: ngspice exited with {done.returncode}, see {folder / 'run.log'}")
    return done.stdout + "\n" + done.stderr


def write_netlist():
    netlist = RUN / "gt_ota.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(ota_circuit().spice("* gt_ota: written by garland.studies.ota_point"))
    return netlist.resolve()


def headroom(corner_name):
    """Print the least saturation margin of every role over a differential output of -1 to 1 V."""
    corner = corners()[corner_name]
    circuit = ota_circuit()
    found = roles(circuit)
    names = [f"margin_{i}_{s}" for i in range(len(found)) for s in range(len(SWINGS))]
    names += [f"output_{s}" for s in range(len(SWINGS))] + [f"common_{s}" for s in range(len(SWINGS))]
    text = run(headroom_deck(kit_path(), corner, write_netlist(), found), f"headroom_{corner_name}")
    values = parse(text, names)
    margins = least_margins(found, values)
    outputs = ", ".join(f"{values[f'output_{s}'][0]:+.3f}" for s in range(len(SWINGS)))
    common = ", ".join(f"{values[f'common_{s}'][0]:+.1f}" for s in range(len(SWINGS)))
    print(f"corner {corner_name}, {corner['vdd']} V, {corner['temp']} C; differential outputs {outputs} V")
    print(f"output common mode against vcm at those outputs: {common} mV")
    for margin, role in margins:
        print(f"{margin:+.3f} V  {role}")
    return margins


def gbw(corner_name, extracted=None):
    """Compare the ac bench's GBW at 1.6 V input common mode with gm over 2 pi C of the input pair.

    With an extracted netlist the bench runs on it, and C adds the mean wiring capacitance of the
    two outputs. gm is read at the schematic's operating point, which a "c" extraction keeps,
    because the extraction renames the devices.
    """
    corner = corners()[corner_name]
    circuit = ota_circuit()
    netlist = write_netlist()
    gm = parse(run(gm_deck(kit_path(), corner, netlist, pair_gm_vectors(circuit)), f"gm_{corner_name}"), ["gm_pair"])["gm_pair"][0]
    wiring = 0.0
    if extracted:
        text = Path(extracted).read_text()
        wiring = (wiring_capacitance(text, "outp") + wiring_capacitance(text, "outn")) / 2
        netlist = Path(extracted).resolve()
    bench = parse(run(bench_deck(kit_path(), corner, netlist, AC_BENCH), f"ac_{corner_name}"), ["gbw_mhz"])["gbw_mhz"]
    if len(bench) != 3:
        raise ValueError(f"the ac bench printed {len(bench)} gbw_mhz values, not one at each of 3 common modes")
    hand = gm / (2 * math.pi * (CLOAD + wiring)) / 1e6
    print(f"corner {corner_name}: gm of one side {gm * 1e6:.1f} uS, wiring at each output {wiring * 1e15:.1f} fF, "
          f"gm / (2 pi C) = {hand:.2f} MHz, ac bench at 1.6 V = {bench[1]:.2f} MHz, ratio {bench[1] / hand:.3f}")
    return hand, bench[1]


def agrees(hand, bench, tolerance):
    """Whether a bench figure lies within a fraction of a hand figure."""
    if hand <= 0 or bench <= 0:
        raise ValueError(f"a GBW of {hand} or {bench} MHz can't be compared")
    return abs(bench / hand - 1) <= tolerance


def wiring_capacitance(text, net):
    """The sum of an extracted netlist's capacitors on a net, in F, counting every other net as ground."""
    total, found = 0.0, 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line {line!r} has no value")
        if net in words[1:3]:
            total += spice_number(words[3])
            found += 1
    if not found:
        raise ValueError(f"no capacitor touches net {net!r}")
    return total


def spice_number(word):
    """A SPICE value with an optional scale suffix, such as 1.2e-15 or 1.2f."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word)
    try:
        return float(match.group(1)) * scales.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise ValueError(f"{word!r} is not a SPICE number") from None


def broken_netlist(circuit):
    """The OTA's netlist with the common-mode loop cut at the mirror that feeds the sinks' diode.

    The mirror's drain moves to a net of its own, tied to cmfb by a 1e9 H inductor for DC and
    held at AC ground by a 1 F capacitor, whose current is the current that returns around the loop.
    """
    lines, inside, cut = [], False, 0
    for line in circuit.spice("* gt_ota, common-mode loop cut: written by garland.studies.ota_point").splitlines():
        words = line.split()
        if line.startswith(f".subckt {circuit.name}_pbias"):
            inside = True
        elif inside and words[1:4] == ["cmfb", "cx", "vdd"]:
            line = line.replace(" cmfb cx ", " cut cx ", 1)
            cut += 1
        elif inside and line.startswith(".ends"):
            lines += ["lcut cut cmfb 1e9", "ccut cut held 1", "vreturn held 0 0"]
            inside = False
        lines.append(line)
    if not cut:
        raise ValueError("no mirror device drives cmfb from cx in the PMOS bias tile")
    return "\n".join(lines) + "\n"


def tile_index(circuit, tile):
    """The instance number of a tile in the OTA, as ngspice names it (x1, x2, ...)."""
    for index, (_, target, _, _) in enumerate(circuit.elements, 1):
        if target.name == f"{circuit.name}_{tile}":
            return index
    raise ValueError(f"{circuit.name} has no {tile} tile")


def cut_loop_deck(kit, corner, netlist, pbias):
    """Common-mode loop gain as the current returned to a test current injected into cmfb."""
    lines = [header(kit, corner), f".include {netlist}", fixture(1.6, reference="vcm", ac=True),
             "itest 0 xdut.cmfb dc 0 ac 1",
             ".control", "set num_threads=1", "ac dec 20 10 1g",
             f"let loop = -i(v.xdut.x{pbias}.vreturn)", "let mag = db(loop)", "let phase = 180 / pi * cph(loop)",
             "meas ac unity when mag=0", "meas ac phase_unity find phase at=unity",
             "let pm = 180 + phase_unity", 'echo "pm_deg = $&pm"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cmloop(corner_name):
    """Compare the cmloop bench's phase margin with that of the loop cut at the mirror."""
    corner = corners()[corner_name]
    circuit = ota_circuit()
    netlist = write_netlist()
    cut = RUN / "gt_ota_cut.spice"
    cut.write_text(broken_netlist(circuit))
    bench = parse(run(bench_deck(kit_path(), corner, netlist, CMLOOP_BENCH), f"cmloop_{corner_name}"), ["pm_deg"])["pm_deg"][0]
    deck = cut_loop_deck(kit_path(), corner, cut.resolve(), tile_index(circuit, "pbias"))
    direct = parse(run(deck, f"cut_{corner_name}"), ["pm_deg"])["pm_deg"][0]
    print(f"corner {corner_name}: cmloop bench {bench:.2f} deg, loop cut at the mirror {direct:.2f} deg")
    return bench, direct


def main():
    parser = argparse.ArgumentParser(description="Operating point studies of gt_ota.")
    parser.add_argument("study", choices=["headroom", "gbw", "cmloop"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", help="run the gbw study's bench on this extracted netlist of gt_ota")
    parser.add_argument("--tolerance", type=float, help="fail the gbw study when bench over hand is further than this from 1")
    args = parser.parse_args()
    if args.corner not in corners():
        raise SystemExit(f"ota_point: no corner {args.corner!r} in {LIMITS}")
    if args.extracted and args.study != "gbw":
        raise SystemExit("ota_point: only the gbw study takes an extracted netlist")
    if args.extracted and not Path(args.extracted).is_file():
        raise SystemExit(f"ota_point: no extracted netlist at {args.extracted}")
    if args.study == "gbw":
        hand, bench = gbw(args.corner, args.extracted)
        if args.tolerance is not None and not agrees(hand, bench, args.tolerance):
            raise SystemExit(f"ota_point: the bench's GBW is {bench / hand:.3f} times the hand figure, "
                             f"further than {args.tolerance} from 1")
    else:
        {"headroom": headroom, "cmloop": cmloop}[args.study](args.corner)


if __name__ == "__main__":
    main()
