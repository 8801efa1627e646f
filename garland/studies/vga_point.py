"""Operating point and second checks of gt_vga"""

import argparse
import math
from pathlib import Path

from garland.blocks.vga import vga_circuit
from garland.cells.vga_tiles import LADDER
from garland.devices import res_figures
from garland.studies import bode, ota_point
from garland.studies.kit import kit_path
from garland.studies.ota_point import bench_deck, corners, header, parse, roles, run

RUN = Path("build/study/vga_point")
LIMITS = Path("signoff/vga.limits.toml")
GAIN_BENCH = Path("benches/vga/gain.sp")
LOOP_BENCH = Path("benches/vga/loop.sp")
SWINGS = (-1.0, 0.0, 1.0)
SETTINGS = range(4)

# Agreement asked of the second checks. The loop bench kills the loop by shorting the taps, which
# leaves seven divider units on each output at low frequency, so its loop gain reads about 1 dB
# low and the hand gains about 0.015 dB low. A halved or doubled loop gain moves a gain by 0.16 or
# 0.08 dB, past the gain tolerance.
GAIN_TOLERANCE_DB = 0.05
MARGIN_TOLERANCE_DEG = 3.0


def write_netlist():
    netlist = RUN / "gt_vga.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(vga_circuit().spice("* gt_vga: written by garland.studies.vga_point"))
    return netlist.resolve()


def fixture():
    """The cell with its supplies, the selects set by parameters and the input set by parameter vin."""
    lines = [".param vin = 0 s0 = 1 s1 = 0 s2 = 0 s3 = 0",
             "xdut vdd 0 inp inn outp outn vcm ibias sel0 sel1 sel2 sel3 gt_vga",
             "vsupply vdd 0 {vdd}", "vref vcm 0 {vdd / 2}", "iref vdd ibias 10u",
             "cloadp outp 0 2p", "cloadn outn 0 2p",
             "vinp inp vcm dc {vin / 2}", "vinn inn vcm dc {-vin / 2}"]
    lines += [f"vsel{index} sel{index} 0 {{vdd * s{index}}}" for index in SETTINGS]
    return "\n".join(lines) + "\n"


def select(setting):
    """The control lines that set one select pin high and the others low."""
    return [f"alterparam s{index} = {1 if index == setting else 0}" for index in SETTINGS]


def amplifier_roles(circuit):
    """The saturation roles of every MOS tile but the switches, which work in triode by design."""
    return [(role, vector) for role, vector in roles(circuit) if not role.startswith("switches:")]


def switch_vectors(circuit):
    """One finger of each switch of every setting, as (setting, side, ngspice vector prefix), the
    rows' end fingers left out."""
    found = []
    for top_index, (_, tile, _, _) in enumerate(circuit.elements, 1):
        if not tile.name.endswith("_switches"):
            continue
        seen = set()
        for index, (_, _, terminals, _) in enumerate(tile.elements, 1):
            drain, gate, source = terminals[:3]
            if not gate.startswith("sel") or (gate, source) in seen:
                continue
            seen.add((gate, source))
            found.append((int(gate.removeprefix("sel")), source, f"@m.xdut.x{top_index}.xm{index}.msky130_fd_pr__nfet_g5v0d10v5"))
    return found


def headroom_deck(kit, corner, netlist, found, switches):
    """Saturation margin of every role, and the overdrive of the selected switches, at each setting and output."""
    lines = [header(kit, corner), f".include {netlist}", fixture(), ".control", "set num_threads=1"]
    for setting in SETTINGS:
        for step, swing in enumerate(SWINGS):
            lines += select(setting) + [f"alterparam vin = {swing / 2 ** setting}", "reset", "op"]
            tag = f"{setting}_{step}"
            lines += [f"let output_{tag} = v(outp) - v(outn)", f'echo "output_{tag} = $&output_{tag}"',
                      f"let common_{tag} = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000",
                      f'echo "common_{tag} = $&common_{tag}"']
            for index, (_, vector) in enumerate(found):
                lines += [f"let margin_{index}_{tag} = abs({vector}[vds]) - abs({vector}[vdsat])",
                          f'echo "margin_{index}_{tag} = $&margin_{index}_{tag}"']
            for index, (chosen, _, vector) in enumerate(switches):
                if chosen == setting:
                    lines += [f"let drive_{index}_{tag} = {vector}[vgs] - {vector}[vth]",
                              f'echo "drive_{index}_{tag} = $&drive_{index}_{tag}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def headroom(corner_name):
    """Print the least saturation margin of every role and the least switch overdrive, over every setting and output."""
    corner = corners(LIMITS)[corner_name]
    circuit = vga_circuit()
    found, switches = amplifier_roles(circuit), switch_vectors(circuit)
    tags = [f"{setting}_{step}" for setting in SETTINGS for step in range(len(SWINGS))]
    names = [f"margin_{index}_{tag}" for index in range(len(found)) for tag in tags]
    names += [f"output_{tag}" for tag in tags] + [f"common_{tag}" for tag in tags]
    names += [f"drive_{index}_{setting}_{step}" for index, (setting, _, _) in enumerate(switches) for step in range(len(SWINGS))]
    text = run(headroom_deck(kit_path(), corner, write_netlist(), found, switches), f"vga_headroom_{corner_name}")
    values = parse(text, names)
    outputs = ", ".join(f"{values[f'output_{tag}'][0]:+.3f}" for tag in tags)
    common = ", ".join(f"{values[f'common_{tag}'][0]:+.1f}" for tag in tags)
    print(f"corner {corner_name}, {corner['vdd']} V, {corner['temp']} C; differential outputs {outputs} V")
    print(f"output common mode against vcm at those outputs: {common} mV")
    margins = sorted((min(values[f"margin_{index}_{tag}"][0] for tag in tags), role) for index, (role, _) in enumerate(found))
    for margin, role in margins:
        print(f"{margin:+.3f} V  {role}")
    drives = [(min(values[f"drive_{index}_{setting}_{step}"][0] for step in range(len(SWINGS))), setting, side)
              for index, (setting, side, _) in enumerate(switches)]
    for drive, setting, side in sorted(drives):
        print(f"{drive:+.3f} V  switch of sel{setting} onto {side}, gate over threshold")
    return margins, sorted(drives)


def expected_gains_db(loop_db):
    """Each setting's gain by hand: 8 times the tap's share of the ladder times T / (1 + T)."""
    loop = 10 ** (loop_db / 20)
    spans = tap_spans()
    total = spans[-1]
    return [20 * math.log10(8 * span / total * loop / (1 + loop)) for span in spans]


def tap_spans(sections=LADDER):
    """The units between each tap pair of the ladder, from the innermost (0 dB of gain) to inp and inn."""
    sizes = [units for units, _ in sections]
    if len(sizes) % 2:
        raise ValueError(f"a ladder of {len(sizes)} sections has no centre")
    half = len(sizes) // 2
    inner = sizes[half - 1] + sizes[half]
    spans = [inner]
    for left, right in zip(reversed(sizes[:half - 1]), sizes[half + 1:]):
        spans.append(spans[-1] + left + right)
    return spans


def compare_gains(measured, loop_db, tolerance=GAIN_TOLERANCE_DB):
    """Each measured gain against its hand figure; return the rows and the largest difference."""
    if len(measured) != len(SETTINGS):
        raise ValueError(f"{len(measured)} gains given, where the VGA has {len(SETTINGS)} settings")
    rows = [(setting, gain, hand, gain - hand) for setting, (gain, hand) in enumerate(zip(measured, expected_gains_db(loop_db)))]
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, worst, abs(worst[3]) <= tolerance


def step_sigma_db(units, w=2850, l=40000):
    """The 3-sigma error in dB of a step whose smaller sum holds units units: the unit sigma over the root of 2 n."""
    if units < 1:
        raise ValueError(f"a step of {units} units has no sum")
    sigma = res_figures(w, l)["sigma"] / math.sqrt(2 * units)
    return 20 * math.log10(1 + 3 * sigma)


def missing_unit_step_db(units=32):
    """The 12 to 18 dB step when one unit of the outermost section is left out."""
    return 20 * math.log10((units - 1) / units)


def broken_netlist():
    """The VGA with its feedback pair's gates on nets of their own, gp and gn, apart from the divider's taps."""
    text = vga_circuit().spice("* gt_vga with the loop broken at the feedback gates: written by garland.studies.vga_point")
    joined = " fbp fbn fa fb tail tail2 vss gt_vga_pairs"
    if text.count(joined) != 1:
        raise ValueError("the VGA's pairs are not joined to the divider's taps in one instance line")
    netlist = RUN / "gt_vga_broken.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text.replace(joined, " gp gn fa fb tail tail2 vss gt_vga_pairs"))
    return netlist.resolve()


def break_extracted(text):
    """An extracted gt_vga with every feedback gate moved from the divider's taps onto gp and gn."""
    lines, moved = [], {"fbp": 0, "fbn": 0}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and "fet" in words[5]:
            drain, gate, source, bulk = words[1:5]
            if {drain, source, bulk} & moved.keys():
                raise ValueError(f"{words[0]} has a channel or body on a divider tap, so the taps do not feed gates alone")
            if gate in moved:
                moved[gate] += 1
                words[2] = {"fbp": "gp", "fbn": "gn"}[gate]
                line = " ".join(words)
        lines.append(line)
    if not moved["fbp"] or moved["fbp"] != moved["fbn"]:
        raise ValueError(f"the netlist has {moved['fbp']} gates on fbp and {moved['fbn']} on fbn, not a feedback pair")
    return "\n".join(lines) + "\n"


def broken_extracted(netlist):
    """The extracted netlist broken at the feedback gates, written beside the study's runs."""
    source = Path(netlist)
    if not source.is_file():
        raise SystemExit(f"vga_point: no netlist at {source}")
    broken = RUN / "gt_vga_extracted_broken.spice"
    broken.parent.mkdir(parents=True, exist_ok=True)
    try:
        broken.write_text(break_extracted(source.read_text()))
    except ValueError as error:
        raise SystemExit(f"vga_point: {source}: {error}") from None
    return broken.resolve()


def middlebrook_deck(kit, corner, netlist, table=False):
    """The loop by Middlebrook's double injection at the break between the taps and the feedback gates.

    A 0 V source joins each tap to its gate, so the operating point is the closed loop's. The first
    run drives the sources differentially (T_v), the second injects a differential current at the
    gates (T_i), and T = (T_v T_i - 1) / (T_v + T_i + 2). With table set, T is also written to
    bode.txt as magnitude and phase.
    """
    lines = [header(kit, corner), f".include {netlist}", fixture(),
             ".param vz = 0.5 iz = 0",
             "vzp xdut.gp xdut.fbp dc 0 ac {vz}", "vzn xdut.gn xdut.fbn dc 0 ac {-vz}",
             "izp 0 xdut.gp dc 0 ac {iz}", "izn 0 xdut.gn dc 0 ac {-iz}",
             ".control", "set num_threads=1"] + select(3) + [
             "reset", "ac dec 40 100 1g",
             "let tv = -(v(xdut.fbp) - v(xdut.fbn)) / (v(xdut.gp) - v(xdut.gn))",
             "alterparam vz = 0", "alterparam iz = 0.5", "reset", "ac dec 40 100 1g",
             "let returned = i(vzp) - i(vzn)", "let ti = returned / (1 - returned)",
             "let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
             "let mag = db(loop)", "let phase = 180 / pi * cph(loop)",
             "meas ac unity when mag=0", "meas ac phase_unity find phase at=unity",
             "let pm = 180 + phase_unity", 'echo "pm_deg = $&pm"']
    if table:
        lines += ["set wr_singlescale", "wrdata bode.txt mag phase"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_check(corner_name, extracted=None):
    """The loop bench's phase margin against Middlebrook's double injection at the feedback gates."""
    corner = corners(LIMITS)[corner_name]
    kit = kit_path()
    netlist, broken = (Path(extracted).resolve(), broken_extracted(extracted)) if extracted else (write_netlist(), broken_netlist())
    bench = parse(run(bench_deck(kit, corner, netlist, LOOP_BENCH), f"vga_loop_{corner_name}"), ["pm_deg"])
    second = parse(run(middlebrook_deck(kit, corner, broken), f"vga_middlebrook_{corner_name}"), ["pm_deg"])
    agrees, difference = compare_margins(bench["pm_deg"][0], second["pm_deg"][0])
    print(f"corner {corner_name}: loop bench {bench['pm_deg'][0]:.2f} deg, Middlebrook's double injection "
          f"{second['pm_deg'][0]:.2f} deg, difference {difference:+.2f} deg, "
          f"{'within' if agrees else 'outside'} {MARGIN_TOLERANCE_DEG:g} deg")
    return bench["pm_deg"][0], second["pm_deg"][0], agrees


def compare_margins(bench, second, tolerance=MARGIN_TOLERANCE_DEG):
    """Whether two phase margins agree within the tolerance, and their difference."""
    for value in (bench, second):
        if not math.isfinite(value):
            raise ValueError(f"phase margin {value} is not a number")
    return abs(bench - second) <= tolerance, bench - second


def gain_check(corner_name):
    """Each gain of the gain bench against 8 times its tap's share times T / (1 + T) from the loop bench."""
    corner = corners(LIMITS)[corner_name]
    kit, netlist = kit_path(), write_netlist()
    loop_db = parse(run(bench_deck(kit, corner, netlist, LOOP_BENCH), f"vga_loop_{corner_name}"), ["loop_sel3_db"])
    names = [f"gain{setting}_db" for setting in SETTINGS]
    gains = parse(run(bench_deck(kit, corner, netlist, GAIN_BENCH), f"vga_gain_{corner_name}"), names)
    rows, worst, agrees = compare_gains([gains[name][0] for name in names], loop_db["loop_sel3_db"][0])
    for setting, gain, hand, difference in rows:
        print(f"sel{setting}: bench {gain:.4f} dB, hand {hand:.4f} dB, difference {difference:+.4f} dB")
    print(f"largest difference {worst[3]:+.4f} dB at sel{worst[0]}, "
          f"{'within' if agrees else 'outside'} {GAIN_TOLERANCE_DB:g} dB")
    return rows, agrees


def loop_bode(corner_name, out, extracted=None):
    """Draw the loop gain by Middlebrook's double injection with sel3 high."""
    corner = corners(LIMITS)[corner_name]
    tag = f"vga_bode_{corner_name}"
    run(middlebrook_deck(kit_path(), corner, broken_extracted(extracted) if extracted else broken_netlist(), table=True), tag)
    rows = bode.parse_table((ota_point.RUN / tag / "bode.txt").read_text())
    frequency, margin = bode.unity(rows)
    view = "extracted" if extracted else "schematic"
    title = f"gt_vga loop gain, {view} at {corner_name} ({corner['vdd']} V, {corner['temp']} C), sel3 high"
    command = f"python -m garland.studies.vga_point bode --corner {corner_name}" + (f" --extracted {extracted}" if extracted else " on the schematic")
    Path(out).write_text(bode.svg(rows, title, frequency, margin, command))
    print(f"{corner_name}: loop gain {rows[0][1]:.1f} dB at {rows[0][0]:g} Hz, unity at {frequency / 1e6:.2f} MHz, "
          f"phase margin {margin:.1f} deg; wrote {out}")
    return frequency, margin


def steps():
    """Print each step's 3-sigma error by hand and the missing unit's step."""
    spans = tap_spans()
    for index, (smaller, larger) in enumerate(zip(spans, spans[1:]), 1):
        print(f"step {index}: {smaller} units to {larger}, 3 sigma {step_sigma_db(smaller):.4f} dB by hand")
    print(f"one outer unit left out: step 3 moves by {missing_unit_step_db(spans[-1]):+.4f} dB")


def main():
    parser = argparse.ArgumentParser(description="Operating point and second checks of gt_vga.")
    parser.add_argument("study", choices=["headroom", "gain", "loop", "bode", "steps"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/vga_loop_bode.svg")
    parser.add_argument("--extracted", help="run the loop and bode studies on this extracted netlist of gt_vga")
    args = parser.parse_args()
    if args.extracted and args.study not in ("loop", "bode"):
        raise SystemExit(f"vga_point: the {args.study} study runs on the schematic alone")
    if args.study != "steps" and args.corner not in corners(LIMITS):
        raise SystemExit(f"vga_point: no corner {args.corner!r} in {LIMITS}")
    if args.study == "headroom":
        headroom(args.corner)
    elif args.study == "gain":
        if not gain_check(args.corner)[1]:
            raise SystemExit(1)
    elif args.study == "loop":
        if not loop_check(args.corner, args.extracted)[2]:
            raise SystemExit(1)
    elif args.study == "bode":
        loop_bode(args.corner, args.out, args.extracted)
    else:
        steps()


if __name__ == "__main__":
    main()
