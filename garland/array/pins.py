"""Labelling the pins"""

from garland.array.plans import snap
from garland.array.stack_plan import PIN_LENGTH
from garland.array.res_plan import RES_WIRE


def label_pins(draw, plan, groups, sources, columns):
    """Label the gates on their met2 tracks and the drains and sources on their met3 columns."""
    for letter in plan.letters:
        y1, y2 = plan.gate_track(letter)
        pin(draw, "met2", groups[letter].gate, 0, y1, 2000, y2)
    nets = [(groups["A"].drain, ("left", "d")), (groups["B"].drain, ("right", "d")), (sources["A"], ("left", "s"))]
    others = [sources[letter] for letter in plan.letters if plan.source_roles[letter] == "t"]
    if others:
        nets.append((others[0], ("right", "s")))
    for net, key in nets:
        x1, x2 = columns[key]
        pin(draw, "met3", net, x1, plan.lower, x2, plan.lower + 2000)


def label_stack_pins(draw, nets, columns, ports, rail):
    """Label a joined port on its met3 column, and a port of one track at that track's right end."""
    for net in ports:
        if net == rail:
            continue
        if net in columns:
            x1, x2 = columns[net]
            spans = [span for _, span in nets[net]]
            pin(draw, "met3", net, x1, min(y1 for y1, _ in spans), x2, max(y2 for _, y2 in spans))
        else:
            (row, (y1, y2)), = nets[net]
            pin(draw, "met2", net, max(0, row.width - PIN_LENGTH), y1, row.width, y2)


def label_segment_pins(draw, row, spans, ports, rail):
    """Label each source and drain port over its segment and each gate port over its gate track."""
    for net in ports:
        if net == rail:
            continue
        if net in row.gates:
            y1, y2 = row.gate_track(net)
            pin(draw, "met2", net, 0, y1, row.width, y2)
        else:
            x1, x2 = spans[net]
            y1, y2 = row.strip_track(net)
            pin(draw, "met2", net, x1, y1, x2, y2)


def label_string_pins(draw, plan, groups):
    """Label each string's start on the left edge and its end on the right edge, on met2."""
    for letter in ("A", "B"):
        y1, y2 = plan.end_track(letter, "start")
        pin(draw, "met2", groups[letter].start, 0, y1, RES_WIRE, y2)
        y1, y2 = plan.end_track(letter, "end")
        pin(draw, "met2", groups[letter].end, plan.width - RES_WIRE, y1, plan.width, y2)


def pin(draw, metal, net, x1, y1, x2, y2):
    """Label a net on a metal with a pin shape and a text at its centre."""
    draw.rect(f"{metal}_pin", x1, y1, x2, y2)
    draw.label(f"{metal}_label", net, snap((x1 + x2) // 2), snap((y1 + y2) // 2))
