"""Wiring in series with the VGA's ladder"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from garland.cells.vga_tiles import SETTINGS
from garland.devices import res_figures
from garland.studies.kit import kit_path
from garland.studies.offsets import StudyError, read_figures
from garland.studies.ota_point import spice_number

UNIT_MODEL = "sky130_fd_pr__res_high_po_"
PAIRS = [(plus, minus) for _, plus, minus in SETTINGS]

# A pivot this far under the largest conductance means a node that no path ties to the rest
SINGULAR = 1e-15

RUN = Path("build/study/ladder_wiring")

# The commands that signoff gives Magic for an extraction with wiring resistance, here on the
# cell as drawn rather than flattened
EXTRACTION = """crashbackups stop
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
"""

# The li sheet resistance of the tech file's first extraction style, in milliohms a square
LI_SHEET = re.compile(r"^(\s*resist\s+\(allli\)/locali\s+)(\d+)\s*$", re.M)
TECH_LOAD = re.compile(r"^tech load .*$", re.M)

# Magic names the pieces of a net net.t0 and net.n1, where signoff writes net__t0
PIECE = re.compile(r"\b([A-Za-z_]\w*)\.([tn]\d+)\b")


@dataclass
class Ladder:
    """The units and wiring resistors reached from the string's start, and the switch terminals on each net."""

    units: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)

    @property
    def nets(self):
        return {net_of(node) for a, b, _ in self.units for node in (a, b)}


def net_of(node):
    """The net of an extracted node, whose pieces are named net__piece."""
    return node.split("__")[0]


def element_lines(text, cell):
    """The element lines of one subcircuit, with continuation lines joined."""
    lines, inside, closed = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.lower().split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside = True
        elif inside and words[0] == ".ends":
            closed = True
            break
        elif inside and line.startswith("+"):
            if not lines:
                raise StudyError(f"continuation line {line!r} follows no element")
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    if not inside:
        raise StudyError(f"no subcircuit {cell}")
    if not closed:
        raise StudyError(f"subcircuit {cell} has no .ends")
    return lines


def unit_ohm(model, words, line):
    """The kit resistance of one unit at tt from its model's width and its l in um."""
    try:
        w = round(float(model.removeprefix(UNIT_MODEL).replace("p", ".")) * 1000)
        lengths = [spice_number(word.split("=", 1)[1]) for word in words if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise ValueError("no single l")
        return res_figures(w, round(lengths[0] * 1000))["ohm"]
    except ValueError as error:
        raise StudyError(f"cannot read the unit in {line!r}: {error}") from None


def read_ladder(path, cell="gt_vga", start=PAIRS[-1][0]):
    """Every unit joined to the start net through other units, the wiring resistors on their nets,
    and the other devices' terminals on those nets."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist at {path}")
    units, wires, devices = [], [], []
    for line in element_lines(path.read_text(errors="replace"), cell):
        words = line.split()
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise StudyError(f"resistor line {line!r} has no value")
            try:
                ohm = spice_number(words[3])
            except ValueError as error:
                raise StudyError(f"resistor line {line!r}: {error}") from None
            if not ohm > 0:
                raise StudyError(f"resistor line {line!r} is not a positive resistance")
            wires.append((words[1], words[2], ohm))
        elif kind in "XM":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise StudyError(f"device line {line!r} has no nodes and model")
            nodes, model = plain[:-1], plain[-1]
            if model.startswith(UNIT_MODEL) and len(nodes) == 3:
                units.append((nodes[0], nodes[1], unit_ohm(model, words, line)))
            else:
                devices.append(nodes)

    # gather the string from its start net through the units
    ladder, nets = Ladder(), {start}
    live = [unit for unit in units if net_of(unit[0]) != net_of(unit[1])]
    grown = True
    while grown:
        found = [unit for unit in live if net_of(unit[0]) in nets or net_of(unit[1]) in nets]
        grown = len(found) > len(ladder.units)
        ladder.units = found
        nets |= ladder.nets
    if not ladder.units:
        raise StudyError(f"no resistor unit of {UNIT_MODEL}* touches {start}")

    # take the wiring on the string's nets and the switch terminals
    for a, b, ohm in wires:
        inside = [net_of(a) in nets, net_of(b) in nets]
        if any(inside) and not all(inside):
            raise StudyError(f"a wiring resistor joins {a} to {b}, off the ladder's nets")
        if all(inside):
            ladder.wires.append((a, b, ohm))
    for nodes in devices:
        for node in nodes:
            if net_of(node) in nets:
                ladder.terminals.setdefault(net_of(node), set()).add(node)
    return ladder


def node_voltages(branches, source, sink):
    """Node voltages for 1 A driven into source and out of sink, with sink at 0 V."""
    touched = {node for a, b, _ in branches for node in (a, b)}
    for end in (source, sink):
        if end not in touched:
            raise StudyError(f"no branch reaches node {end}")
    if source == sink:
        raise StudyError(f"the current enters and leaves at {source}")
    nodes = sorted(touched - {sink})
    index = {node: row for row, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]

    # stamp each branch's conductance
    for a, b, ohm in branches:
        conductance = 1.0 / ohm
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one]][index[one]] += conductance
                if other in index:
                    matrix[index[one]][index[other]] -= conductance
    matrix[index[source]][size] = 1.0

    # eliminate with partial pivoting
    scale = max(abs(row[row_index]) for row_index, row in enumerate(matrix))
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < SINGULAR * scale:
            raise StudyError(f"node {nodes[column]} has no path to {sink}")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        lead = matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / lead[column]
            if factor:
                target = matrix[row]
                for k in range(column, size + 1):
                    target[k] -= factor * lead[k]

    # substitute back
    volts = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = matrix[row][size] - sum(matrix[row][k] * volts[k] for k in range(row + 1, size))
        volts[row] = total / matrix[row][row]
    found = dict(zip(nodes, volts))
    found[sink] = 0.0
    return found


def tap_volts(ladder, volts, net, merged=False):
    """The voltage that the switches of a tap see: at their terminals, or else at the node of the net's name."""
    if net not in ladder.nets:
        raise StudyError(f"the ladder has no net {net}")
    if merged:
        return volts[net]
    nodes = sorted(ladder.terminals.get(net, ())) or [net]
    missing = [node for node in nodes if node not in volts]
    if missing:
        raise StudyError(f"tap {net} has no switch terminal and no node {missing[0]} on the ladder's wiring")
    return sum(volts[node] for node in nodes) / len(nodes)


def spans(ladder, pairs=PAIRS):
    """Each tap pair's span in Ohm with the wiring, and with every net taken as one node."""
    start, end = pairs[-1]
    wired = node_voltages(ladder.units + ladder.wires, start, end)
    merged = node_voltages([(net_of(a), net_of(b), ohm) for a, b, ohm in ladder.units], net_of(start), net_of(end))
    found = {}
    for plus, minus in pairs:
        span = tap_volts(ladder, wired, plus) - tap_volts(ladder, wired, minus)
        bare = tap_volts(ladder, merged, plus, True) - tap_volts(ladder, merged, minus, True)
        if not span > 0 or not bare > 0:
            raise StudyError(f"taps {plus} and {minus} span no resistance")
        found[(plus, minus)] = (span, bare)
    return found


def step_errors(found, pairs=PAIRS):
    """20 log10 of each span over the one before it, less 20 log10(2), from the smallest span up."""
    values = [found[pair][0] for pair in pairs]
    return [20 * math.log10(outer / inner) - 20 * math.log10(2) for inner, outer in zip(values, values[1:])]


def with_li_sheet(tech, ohm):
    """The tech file with the li sheet resistance of its first extraction style set to ohm a square."""
    milliohm = round(ohm * 1000)
    if milliohm < 1:
        raise StudyError(f"li sheet of {ohm:g} Ohm is under Magic's 1 milliohm step")
    if not LI_SHEET.search(tech):
        raise StudyError("the tech file gives no li sheet resistance")
    return LI_SHEET.sub(lambda match: f"{match.group(1)}{milliohm}", tech, count=1)


def signoff_names(text):
    """Magic's netlist with each piece of a net renamed as signoff names it."""
    return PIECE.sub(r"\1__\2", text)


def extract(gds, cell, li_sheet=None, run=RUN):
    """Extract the cell with wiring resistance as signoff does, with the li sheet resistance
    changed if li_sheet is given, and return the netlist with signoff's piece names."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise StudyError(f"no layout at {gds}")
    if not shutil.which("magic"):
        raise StudyError("magic is not on PATH")
    magic = kit_path() / "libs.tech" / "magic"
    rc, tech = magic / "sky130A.magicrc", magic / "sky130A.tech"
    if not rc.is_file() or not tech.is_file():
        raise StudyError(f"no Magic setup of the kit in {magic}")
    folder = Path(run) / (cell if li_sheet is None else f"{cell}_li_{li_sheet:g}")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{cell}*"):
        old.unlink()

    # point a copy of the kit's startup file at a changed tech file
    if li_sheet is not None:
        (folder / "changed.tech").write_text(with_li_sheet(tech.read_text(), li_sheet))
        text = rc.read_text()
        if not TECH_LOAD.search(text):
            raise StudyError(f"{rc} loads no tech file")
        rc = folder / "changed.magicrc"
        rc.write_text(TECH_LOAD.sub(f"tech load {(folder / 'changed.tech').resolve()}", text, count=1))

    (folder / "extract.tcl").write_text(EXTRACTION.format(gds=gds, cell=cell))
    print(f"extracting {cell} from {gds} in {folder}" + ("" if li_sheet is None else f", li at {li_sheet:g} Ohm a square"))
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc.resolve()), "extract.tcl"],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    written = folder / f"{cell}.spice"
    if not written.is_file():
        raise StudyError(f"Magic wrote no netlist; see {folder / 'extract.log'}")
    renamed = folder / f"{cell}_pieces.spice"
    renamed.write_text(signoff_names(written.read_text()))
    return renamed


def parse_pairs(text):
    """Tap pairs written as plus:minus,plus:minus from the smallest span to the string's ends."""
    pairs = [tuple(item.split(":")) for item in text.split(",")]
    if len(pairs) < 2 or any(len(pair) != 2 or not all(pair) for pair in pairs):
        raise argparse.ArgumentTypeError(f"{text!r} is not at least two pairs written as plus:minus")
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve the DC network of the VGA's ladder in an extracted netlist")
    parser.add_argument("netlist", nargs="?", help="a flat netlist that holds the ladder's units and wiring resistors")
    parser.add_argument("--cell", default="gt_vga")
    parser.add_argument("--extract", metavar="GDS", help="extract the cell from this layout with Magic first, as signoff does")
    parser.add_argument("--li-sheet", type=float, help="with --extract, Magic's li sheet resistance in Ohm a square")
    parser.add_argument("--pairs", type=parse_pairs, default=PAIRS,
                        help="tap pairs from the smallest span to the string's ends, p18:n18,p12:n12,p6:n6,inp:inn")
    parser.add_argument("--bench", help="a gain bench run.log whose step errors are set beside the solve")
    parser.add_argument("--baseline", help="a gain bench run.log subtracted from --bench, such as the run without wiring resistance")
    args = parser.parse_args(argv)
    if bool(args.netlist) == bool(args.extract):
        parser.error("give either a netlist or --extract with a layout")
    if args.li_sheet is not None and not args.extract:
        parser.error("--li-sheet needs --extract")
    if args.baseline and not args.bench:
        parser.error("--baseline needs --bench")
    try:
        netlist = extract(args.extract, args.cell, args.li_sheet) if args.extract else args.netlist
        print(f"reading {netlist}, subcircuit {args.cell}")
        ladder = read_ladder(netlist, args.cell, args.pairs[-1][0])
        ohms = sorted({round(ohm, 3) for _, _, ohm in ladder.units})
        print(f"ladder: {len(ladder.units)} units of {', '.join(f'{ohm:g}' for ohm in ohms)} Ohm on "
              f"{len(ladder.nets)} nets, {len(ladder.wires)} wiring resistors")
        print(f"solving 1 A from {args.pairs[-1][0]} to {args.pairs[-1][1]} with every switch open")
        found = spans(ladder, args.pairs)
        for (plus, minus), (span, bare) in found.items():
            print(f"{plus}-{minus}: {span:.4f} Ohm, of which {span - bare:.4f} Ohm is wiring")
        errors = step_errors(found, args.pairs)
        names = [f"step{index}_err_db" for index in range(1, len(errors) + 1)]
        for name, error in zip(names, errors):
            print(f"{name} = {error:.6g}")
        if args.bench:
            bench = read_figures(Path(args.bench), names)
            base = read_figures(Path(args.baseline), names) if args.baseline else dict.fromkeys(names, 0.0)
            for name, error in zip(names, errors):
                shift = bench[name] - base[name]
                ratio = error / shift if shift else math.inf
                print(f"{name}: bench shift {shift:.6g} dB, ladder alone {error:.6g} dB, ratio {ratio:.4f}")
    except StudyError as error:
        print(f"ladder wiring: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
