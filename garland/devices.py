"""Unit tiles: the thick-oxide MOS finger group"""

from dataclasses import dataclass, field

from garland.geometry import Drawing, snap_down
from garland.netlist import KIT_DEVICES
from garland.tech import rule

# Each kind: source-drain implant and its enclosure rule, thick-oxide implant, well, guard
# ring, least finger width (model bins) and least diffusion to gate contact, in nm. A gate
# contact must stay clear of psdm (licon.9), which passes the P+ diffusion by psd.5a.
MOS_KINDS = {
    "sky130_fd_pr__nfet_g5v0d10v5": {
        "implant": "nsdm", "enclosure": "nsd.5a", "threshold": "hvntm", "well": None, "ring": "ptap",
        "wmin": 420, "contact": rule("licon.14"),
    },
    "sky130_fd_pr__pfet_g5v0d10v5": {
        "implant": "psdm", "enclosure": "psd.5a", "threshold": None, "well": "nwell", "ring": "ntap",
        "wmin": 420, "contact": rule("psd.5a") + rule("licon.9"),
    },
}

# Source-drain strip between two gates: one contact and its spacing to each gate
STRIP = rule("licon.1") + 2 * max(rule("licon.11"), rule("licon.5c"))

# Gate head beside the diffusion, measured from the diffusion edge
HEAD_GAP = 100          # diffusion to poly bar, above poly.4
STRIP_MET1 = 340        # source-drain met1 width, wide enough for a via with via.5a on both sides
STRIP_INSET = 10        # source-drain met1 stops this far inside the diffusion unless a wider reach is asked


def head_contact(kind, reach):
    """Diffusion edge to the gate contact, for strips whose met1 passes the edge by reach."""
    return max(MOS_KINDS[kind]["contact"], reach + rule("m1.2") + rule("m1.5"))


@dataclass
class FingerGroup:
    """One row of gates on a shared diffusion, source and drain alternating."""

    kind: str
    w: int
    l: int
    nf: int
    reach: int = -STRIP_INSET
    drawing: Drawing = field(default_factory=Drawing)
    strips: list = field(default_factory=list)

    @property
    def pitch(self):
        return self.l + STRIP

    @property
    def width(self):
        return self.nf * self.pitch + STRIP

    def gate_x(self, finger):
        left = STRIP + finger * self.pitch
        return left, left + self.l

    def gate_centre(self, finger):
        """Centre of a finger's gate contact, on the grid below the gate's middle."""
        left, right = self.gate_x(finger)
        return snap_down((left + right) // 2)

    def strip_x(self, index):
        return index * self.pitch + STRIP // 2

    def strip_role(self, index):
        return "s" if index % 2 == 0 else "d"

    def fingers(self):
        """Each finger as (drain strip, source strip)."""
        pairs = []
        for finger in range(self.nf):
            left, right = finger, finger + 1
            if self.strip_role(left) == "s":
                pairs.append((right, left))
            else:
                pairs.append((left, right))
        return pairs

    @property
    def contact(self):
        return head_contact(self.kind, self.reach)

    @property
    def head_top(self):
        """Diffusion edge to the end of the poly head."""
        return self.contact + rule("licon.1") + rule("licon.8a")

    @property
    def bar_reach(self):
        """Diffusion edge to the outer edge of the met1 gate bar."""
        return self.contact + rule("licon.1") + rule("m1.5")

    @property
    def bar_x(self):
        """The x range of the met1 gate bars."""
        size = rule("licon.1")
        first = self.gate_centre(0) - size // 2 - rule("m1.5")
        last = self.gate_centre(self.nf - 1) + size // 2 + rule("m1.5")
        return first, last

    def head_bars(self):
        """The y ranges of the met1 gate bars, below and above the diffusion."""
        low, high = self.contact - rule("m1.5"), self.bar_reach
        return (-high, -low), (self.w + low, self.w + high)


def check_mos(kind, w, l, nf):
    if kind not in MOS_KINDS:
        known = ", ".join(sorted(MOS_KINDS))
        raise ValueError(f"unknown device {kind!r}: the finger group draws {known}")
    if kind not in KIT_DEVICES:
        raise ValueError(f"{kind} has no netlist entry")
    if l < rule("poly.13"):
        raise ValueError(f"gate length {l / 1000} um is under the thick-oxide least of {rule('poly.13') / 1000} um")
    wmin = MOS_KINDS[kind]["wmin"]
    if w < wmin:
        raise ValueError(f"finger width {w / 1000} um is under the model's least of {wmin / 1000} um")
    if nf < 1:
        raise ValueError(f"finger count {nf} is under 1")


def implants(kind):
    """The layers that cover a finger group's diffusion, each with its enclosure in nm."""
    spec = MOS_KINDS[kind]
    layers = [(spec["implant"], rule(spec["enclosure"]))]
    if spec["threshold"]:
        layers.append((spec["threshold"], rule("hvntm.4")))
    if spec["well"]:
        layers.append((spec["well"], rule("diff/tap.17")))
    return layers


def mos_fingers(kind, w, l, nf, reach=-STRIP_INSET):
    """Draw a finger group with its lower-left diffusion corner at the origin.

    reach is how far the source-drain met1 passes each diffusion edge (negative: stops inside),
    so that a narrow finger still holds the vias of every row track. The gate heads move out
    to keep the met1 gate bars clear of the strips.
    """
    check_mos(kind, w, l, nf)
    group = FingerGroup(kind, w, l, nf, reach)
    draw = group.drawing
    size = rule("licon.1")

    # diffusion, implants and well
    draw.rect("diff", 0, 0, group.width, w)
    for layer, enclosure in implants(kind):
        draw.rect(layer, -enclosure, -enclosure, group.width + enclosure, w + enclosure)

    # gates with a contacted poly bar at each end
    first = group.gate_x(0)[0]
    last = group.gate_x(nf - 1)[1]
    for finger in range(nf):
        left, right = group.gate_x(finger)
        draw.rect("poly", left, -group.head_top, right, w + group.head_top)
    for sign in (-1, 1):
        base = w if sign > 0 else 0
        bar = sorted((base + sign * HEAD_GAP, base + sign * group.head_top))
        contact = sorted((base + sign * group.contact, base + sign * (group.contact + size)))
        draw.rect("poly", first, bar[0], last, bar[1])
        centres = [group.gate_centre(finger) for finger in range(nf)]
        for centre in centres:
            draw.rect("licon", centre - size // 2, contact[0], centre + size // 2, contact[1])
            draw.rect("mcon", centre - size // 2, contact[0], centre + size // 2, contact[1])
        npc = rule("licon.15")
        draw.rect("npc", centres[0] - size // 2 - npc, contact[0] - npc, centres[-1] + size // 2 + npc, contact[1] + npc)
        li_end = rule("li.5")
        draw.rect("li", centres[0] - size // 2 - li_end, contact[0], centres[-1] + size // 2 + li_end, contact[1])
        m1_end = rule("m1.5")
        low, high = group.head_bars()[0 if sign < 0 else 1]
        draw.rect("met1", centres[0] - size // 2 - m1_end, low, centres[-1] + size // 2 + m1_end, high)

    # source and drain strips
    for index in range(nf + 1):
        centre = group.strip_x(index)
        group.strips.append(centre)
        draw.rect("li", centre - size // 2, -20, centre + size // 2, w + 20)
        end = rule("licon.5c")
        draw.cuts("licon", size, rule("licon.2"), centre - size // 2, end, centre + size // 2, w - end)
        end = rule("m1.4") + 10
        draw.cuts("mcon", size, rule("ct.2"), centre - size // 2, end, centre + size // 2, w - end)
        draw.rect("met1", centre - STRIP_MET1 // 2, -reach, centre + STRIP_MET1 // 2, w + reach)
    return group


# Poly resistor widths that the kit models, in nm
RES_WIDTHS = (350, 690, 1410, 2850, 5730)
RES_KIND = "sky130_fd_pr__res_high_po_{}"

# Resistor head: contact slots beside each other across the width, the poly passing them by
# 80 nm. The slots run from the marker's edge outwards, so the poly runs one slot length and
# 80 nm past the marker. Magic reads a head as the poly outside the marker and 80 nm into it,
# which makes it 2.16 um long, the slot with 80 nm of poly at each end.
SLOT_SPACE = 520        # Magic's own slot spacing, which also meets the contact count rule
SLOT_END = 80
HEAD = rule("licon.1c") + SLOT_END

# Implants around the resistor poly, as Magic writes them for its own resistors
RES_PSDM = 110
RES_NPC = 95

# The kit's res_high_po at tt and its nominal temperature: body sheet, the two heads lumped
# in one element, the width lost under 0.69 um and the Pelgrom terms of each (combined model
# set that signoff loads)
RES_SHEET = 325.0
RES_HEAD = 345.8312
RES_DW = -0.001
RES_NARROW = (0.0672, 0.69)
RES_DL = 0.247
RES_HEAD_DW = 0.1558
RES_BODY_MATCH = 0.0206
RES_HEAD_MATCH = 0.063


def res_kind(w):
    if w not in RES_WIDTHS:
        shown = ", ".join(f"{width / 1000:g}" for width in RES_WIDTHS)
        raise ValueError(f"resistor width w = {w / 1000:g} um is not a kit width ({shown} um)")
    return RES_KIND.format(f"{w / 1000:.2f}".replace(".", "p"))


def res_figures(w, l):
    """Resistance in Ohm and relative sigma of one unit of w by l nm, with its body and head terms."""
    res_kind(w)
    w_um, l_um = w / 1000, l / 1000
    slope, knee = RES_NARROW
    weff = w_um + RES_DW - slope * max(knee - w_um, 0)
    body = RES_SHEET * (l_um + RES_DL) / weff
    head = RES_HEAD / (weff + RES_HEAD_DW)
    body_sigma = body * RES_BODY_MATCH / (w_um * l_um) ** 0.5
    head_sigma = head * RES_HEAD_MATCH / w_um ** 0.5
    total = body + head
    return {
        "ohm": total,
        "body_ohm": body,
        "head_ohm": head,
        "sigma": (body_sigma ** 2 + head_sigma ** 2) ** 0.5 / total,
        "body_sigma": body_sigma / total,
        "head_sigma": head_sigma / total,
    }


@dataclass
class ResUnit:
    """One poly resistor: its body runs up from y = 0 to y = l, its heads lie beyond."""

    w: int
    l: int
    drawing: Drawing = field(default_factory=Drawing)

    @property
    def bottom(self):
        return -HEAD

    @property
    def top(self):
        return self.l + HEAD

    def pads(self):
        """The y ranges of the met1 pads over the lower and upper heads."""
        length = rule("licon.1c")
        return (-length, 0), (self.l, self.l + length)

    def pad_x(self):
        """The x range of the li and met1 pads over the heads."""
        slots = self.slots()
        return slots[0][0] - rule("li.5"), slots[-1][1] + rule("li.5")

    def slots(self):
        """The x ranges of the contact slots across the head."""
        size = rule("licon.1b")
        count = (self.w - 2 * SLOT_END + SLOT_SPACE) // (size + SLOT_SPACE)
        span = count * size + (count - 1) * SLOT_SPACE
        left = snap_down((self.w - span) // 2)
        return [(left + index * (size + SLOT_SPACE), left + index * (size + SLOT_SPACE) + size) for index in range(count)]


def res_implants(draw, left, bottom, right, top):
    """Cover resistor poly in the box with psdm, npc and rpm, each grown by its own margin."""
    for layer, grow in (("psdm", RES_PSDM), ("npc", RES_NPC), ("rpm", rule("rpm.3"))):
        draw.rect(layer, left - grow, bottom - grow, right + grow, top + grow)


def res_unit(w, l):
    """Draw a res_high_po unit with the lower-left corner of its body at the origin."""
    res_kind(w)
    unit = ResUnit(w, l)
    draw = unit.drawing

    # body, marker, heads and their implants
    draw.rect("poly", 0, unit.bottom, w, unit.top)
    draw.rect("polyres", 0, 0, w, l)
    res_implants(draw, 0, unit.bottom, w, unit.top)

    # contact slots, li and met1 over each head
    size = rule("licon.1")
    li = unit.pad_x()
    for y1, y2 in unit.pads():
        for x1, x2 in unit.slots():
            draw.rect("licon", x1, y1, x2, y2)
        draw.rect("li", li[0], y1, li[1], y2)
        draw.cuts("mcon", size, rule("ct.2"), li[0] + rule("m1.5"), y1 + rule("m1.5"), li[1] - rule("m1.5"), y2 - rule("m1.5"))
        draw.rect("met1", li[0], y1, li[1], y2)
    return unit
