"""Row cells of the meter-taps library, drawn on the template of doc/template.md."""

import dataclasses
import math

import tech
from draw import Drawing
from template import (NMOS_BOTTOM, NMOS_LENGTH, NMOS_TOP, NWELL_EDGE, NWELL_OVERHANG, PMOS_BOTTOM, PMOS_LENGTH,
                      PMOS_TOP, PSD_EDGE, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, TIE_HEIGHT, TIE_INSET, TIE_MARGIN,
                      TIE_WIDTH, NTAP_BOTTOM, PTAP_BOTTOM, M1_PITCH, M2_PITCH, snap)

# Pins are a grid step wider each side than V1.c asks, so that a Via1 a grid step off its track still fits
PIN_SLACK = 0.005


def frame(drawing, width, psd_top=ROW_HEIGHT):
    """Rails, wells, implant band, thick oxide and outline, common to every row cell. psd_top None draws no band."""
    height = ROW_HEIGHT
    drawing.box("prBoundary", 0, 0, width, height, "boundary")
    drawing.box("ThickGateOx", 0, 0, width, height)
    drawing.box("NWell", -NWELL_OVERHANG, NWELL_EDGE, width + NWELL_OVERHANG, height + NWELL_OVERHANG)
    if psd_top is not None:
        drawing.box("pSD", 0, PSD_EDGE, width, psd_top)
    half = RAIL_WIDTH / 2
    drawing.pin("VSS", 0, -half, width, half, at=(width / 2, 0))
    drawing.pin("VDD", 0, height - half, width, height + half, at=(width / 2, height))


def site_multiple(span):
    """The span rounded up to whole sites, in um."""
    return math.ceil(round(span / SITE_WIDTH, 6)) * SITE_WIDTH


@dataclasses.dataclass
class Finger:
    """One NMOS and one PMOS on shared contact columns, its source strapped to both rails."""
    drawing: Drawing
    width: float
    source: float
    drain: float
    centre: float
    n_top: float
    n_contacts: tuple  # (lowest, highest) y of the contact columns
    p_contacts: tuple


def one_finger(layout, name, n_width, p_width, cell):
    """A cell frame around one finger, the source on the left and the drain on the Metal2 track at three sites."""
    rule = tech.rule
    contact, enclosure, to_gate = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f")
    column_pitch = NMOS_LENGTH + 2 * to_gate + contact
    drain = 3 * M2_PITCH
    source = drain - column_pitch
    left, right = source - contact / 2 - enclosure, drain + contact / 2 + enclosure
    width = site_multiple(right + rule("TGO_a"))
    if left < rule("TGO_a"):
        raise ValueError(f"{name}: diffusion at x = {left:g} is closer than TGO.a to the cell's side")

    drawing = Drawing(layout, name, cell)
    frame(drawing, width)

    # Diffusion
    n_top, p_bottom = NMOS_BOTTOM + n_width, PMOS_TOP - p_width
    if n_top > NMOS_TOP + 1e-9 or p_bottom < PMOS_BOTTOM - 1e-9:
        raise ValueError(f"{name}: a device is wider than its band of the template")
    drawing.box("Activ", left, NMOS_BOTTOM, right, n_top)
    drawing.box("Activ", left, p_bottom, right, PMOS_TOP)

    # Gates, centred between the contact columns
    centre = (source + drain) / 2
    endcap = rule("Gat_c")
    drawing.box("GatPoly", centre - NMOS_LENGTH / 2, NMOS_BOTTOM - endcap, centre + NMOS_LENGTH / 2, NWELL_EDGE)
    drawing.box("GatPoly", centre - PMOS_LENGTH / 2, NWELL_EDGE, centre + PMOS_LENGTH / 2, PMOS_TOP + endcap)

    # Source and drain contacts
    n_contacts = drawing.contacts(source - contact / 2, source + contact / 2, NMOS_BOTTOM + enclosure, n_top - enclosure)
    drawing.contacts(drain - contact / 2, drain + contact / 2, NMOS_BOTTOM + enclosure, n_top - enclosure)
    p_contacts = drawing.contacts(source - contact / 2, source + contact / 2, p_bottom + enclosure, PMOS_TOP - enclosure)
    drawing.contacts(drain - contact / 2, drain + contact / 2, p_bottom + enclosure, PMOS_TOP - enclosure)

    # Source straps to the rails
    cap = rule("M1_c1")
    drawing.box("Metal1", source - contact / 2, 0, source + contact / 2, n_contacts[1] + cap)
    drawing.box("Metal1", source - contact / 2, p_contacts[0] - cap, source + contact / 2, ROW_HEIGHT)
    return Finger(drawing, width, source, drain, centre, n_top, n_contacts, p_contacts)


def inverter(layout, name, n_width=NMOS_TOP - NMOS_BOTTOM, p_width=PMOS_TOP - PMOS_BOTTOM, cell=None):
    """One inverter finger: source on the left, drain on the Metal2 track at three sites."""
    rule = tech.rule
    finger = one_finger(layout, name, n_width, p_width, cell)
    drawing, drain, contact, cap = finger.drawing, finger.drain, rule("Cnt_a"), rule("M1_c1")

    # Gate contact on the Metal1 track above the NMOS, under the input pin's Metal2 track
    pin_x = 2 * M2_PITCH
    gate_y = 4 * M1_PITCH
    if gate_y - contact / 2 - finger.n_top < rule("Cnt_e") or NWELL_EDGE - (gate_y + contact / 2) < rule("Cnt_d"):
        raise ValueError(f"{name}: the gate contact does not fit between the devices")
    drawing.box("Cont", pin_x - contact / 2, gate_y - contact / 2, pin_x + contact / 2, gate_y + contact / 2)

    # Pins: wide enough for a Via1 and its enclosure on their Metal2 tracks
    via_pad = rule("V1_a") + 2 * rule("V1_c")
    via_end = rule("V1_a") / 2 + rule("V1_c1")
    half = snap(via_pad / 2 + PIN_SLACK)
    drawing.pin("Y", drain - half, finger.n_contacts[0] - cap, drain + half, finger.p_contacts[1] + cap, at=(drain, gate_y))
    first, last = 3 * M1_PITCH, 6 * M1_PITCH
    drawing.pin("A", pin_x - half, first - via_end, pin_x + half, last + via_end, at=(pin_x, gate_y))
    return drawing.cell


# Multi-finger cells

class Fingers:
    """Gates between contact columns that share diffusion, NMOS below and PMOS above, on the template's bands.

    Column k sits at first + k * pitch; gate k lies between columns k and k + 1.
    """

    def __init__(self, drawing, first, gates, n_width=NMOS_TOP - NMOS_BOTTOM):
        rule = tech.rule
        self.drawing = drawing
        self.contact, self.enclosure, self.cap = rule("Cnt_a"), rule("Cnt_c"), rule("M1_c1")
        self.pitch = snap(NMOS_LENGTH + 2 * rule("Cnt_f") + self.contact)
        self.columns = [snap(first + number * self.pitch) for number in range(gates + 1)]
        self.gates = [snap(first + (number + 0.5) * self.pitch) for number in range(gates)]
        self.half = snap((rule("V1_a") + 2 * rule("V1_c")) / 2 + PIN_SLACK)

        # Diffusion, gates and source/drain contacts
        left = self.columns[0] - self.contact / 2 - self.enclosure
        right = self.columns[-1] + self.contact / 2 + self.enclosure
        if left < rule("TGO_a") - 1e-9:
            raise ValueError(f"{drawing.cell.name}: diffusion at x = {left:g} is closer than TGO.a to the cell's side")
        self.right = right

        # A narrower NMOS keeps the band's bottom edge, so the rail straps stay as they are
        self.n_top = snap(NMOS_BOTTOM + n_width)
        if self.n_top > NMOS_TOP + 1e-9:
            raise ValueError(f"{drawing.cell.name}: an NMOS of {n_width:g} um is wider than its band of the template")
        drawing.box("Activ", left, NMOS_BOTTOM, right, self.n_top)
        drawing.box("Activ", left, PMOS_BOTTOM, right, PMOS_TOP)
        endcap = rule("Gat_c")
        for x in self.gates:
            drawing.box("GatPoly", x - NMOS_LENGTH / 2, NMOS_BOTTOM - endcap, x + NMOS_LENGTH / 2, NWELL_EDGE)
            drawing.box("GatPoly", x - PMOS_LENGTH / 2, NWELL_EDGE, x + PMOS_LENGTH / 2, PMOS_TOP + endcap)
        for x in self.columns:
            self.n_low, self.n_high = drawing.contacts(x - self.contact / 2, x + self.contact / 2,
                                                       NMOS_BOTTOM + self.enclosure, self.n_top - self.enclosure)
            self.p_low, self.p_high = drawing.contacts(x - self.contact / 2, x + self.contact / 2,
                                                       PMOS_BOTTOM + self.enclosure, PMOS_TOP - self.enclosure)

    def width(self):
        return site_multiple(self.right + tech.rule("TGO_a"))

    def source(self, number):
        """Column number strapped to both rails."""
        x, half = self.columns[number], self.contact / 2
        self.drawing.box("Metal1", x - half, 0, x + half, self.n_high + self.cap)
        self.drawing.box("Metal1", x - half, self.p_low - self.cap, x + half, ROW_HEIGHT)

    def drain(self, number, net=None):
        """Column number joined from NMOS to PMOS, widened over the nearest Metal2 track for a Via1 pad.

        Returns the strap's (left, right).
        """
        x = self.columns[number]
        track = round(x / M2_PITCH) * M2_PITCH
        left, right = min(x - self.contact / 2, track - self.half), max(x + self.contact / 2, track + self.half)
        box = (left, self.n_low - self.cap, right, self.p_high + self.cap)
        if net:
            self.drawing.pin(net, *box, at=(track, 4 * M1_PITCH), label=False)
        else:
            self.drawing.box("Metal1", *box)
        return snap(left), snap(right)

    def gate_contact(self, x, y):
        half = self.contact / 2
        self.drawing.box("Cont", x - half, y - half, x + half, y + half)

    def bar_contacts(self, left, right, y):
        """Gate contacts on a poly bar under a Metal1 bar from left to right, one for each gate that lies over it.

        A contact is moved in along the bar where its gate is too near an end for the Metal1 endcap.
        """
        reach = self.contact / 2 + self.cap
        placed = []
        for x in self.gates:
            if left < x < right:
                x = snap(min(max(x, left + reach), right - reach))
                if x - reach < left - 1e-9:
                    raise ValueError(f"{self.drawing.cell.name}: no gate contact fits on the bar from x = {left:g} to {right:g}")
                self.gate_contact(x, y)
                placed.append(x)
        if not placed:
            raise ValueError(f"{self.drawing.cell.name}: no gate lies under the bar from x = {left:g} to {right:g}")
        return placed

    def poly_bar(self, first, last, y):
        """Poly joining gates first to last, across the gap between the devices, wide enough for contacts at y."""
        rule = tech.rule
        reach = self.contact / 2 + rule("Cnt_d")
        if y - reach - self.n_top < rule("Gat_d") or PMOS_BOTTOM - (y + reach) < rule("Gat_d"):
            raise ValueError(f"{self.drawing.cell.name}: a poly bar at y = {y:g} comes closer than Gat.d to the diffusion")
        bottom, top = y - reach, y + reach

        # A bar just above the NMOS gates' tops would leave a poly notch under Gat.b, so it comes down to meet them
        if 0 < bottom - NWELL_EDGE < rule("Gat_b"):
            bottom = NWELL_EDGE
        length = NMOS_LENGTH if bottom < NWELL_EDGE + 1e-9 else PMOS_LENGTH
        self.drawing.box("GatPoly", self.gates[first] - length / 2, bottom, self.gates[last] + length / 2, top)


def track_span(low, high, half):
    """Metal2 tracks on which a Via1 pad of the given half-width fits between low and high."""
    first = math.ceil(round((low + half) / M2_PITCH, 6))
    last = math.floor(round((high - half) / M2_PITCH, 6))
    return [snap(number * M2_PITCH) for number in range(first, last + 1)]


def inverter_fingers(layout, name, gates, cell=None):
    """An inverter of an even number of fingers: sources on the even columns, drains on the odd ones.

    The gates are joined by a poly bar in the gap between the devices. The input pin runs over it between the two
    middle drain straps (beside the strap, for two fingers), and the drains are joined by a Metal1 bar above.
    """
    if gates < 2 or gates % 2:
        raise ValueError(f"{name}: an inverter of fingers needs an even count of at least two, not {gates}")
    drawing = Drawing(layout, name, cell)
    devices = Fingers(drawing, first=0.46, gates=gates)
    width = devices.width()
    frame(drawing, width)
    half, space = devices.half, tech.rule("M1_b")
    input_y, output_y = 4 * M1_PITCH, 5 * M1_PITCH

    for number in range(0, gates + 1, 2):
        devices.source(number)
    straps = [devices.drain(number, "Y") for number in range(1, gates, 2)]
    drawing.pin("Y", straps[0][0], output_y - half, straps[-1][1], output_y + half, at=(straps[0][0] + half, output_y))

    # Input bar
    if len(straps) > 1:
        middle = len(straps) // 2
        left, right = straps[middle - 1][1] + space, straps[middle][0] - space
    else:
        pad = tech.rule("V1_a") / 2 + tech.rule("V1_c1")
        left, right = beside(name, straps[0], width, pad, space)
    devices.poly_bar(0, gates - 1, input_y)
    contacts = devices.bar_contacts(left, right, input_y)
    drawing.pin("A", left, input_y - half, right, input_y + half, at=(contacts[0], input_y))
    return drawing.cell


def beside(name, strap, width, half, space):
    """(left, right) of an input bar next to a lone drain strap, on the first side where two Via1 pads fit.

    The bar keeps M1.b from the strap and half of it from the cell's side, and its far end stops at the last pad,
    which reaches half along the bar from its track.
    """
    edge = space / 2
    sides = [(edge, strap[0] - space), (strap[1] + space, width - edge)]
    for number, (low, high) in enumerate(sides):
        tracks = track_span(low, high, half)
        if len(tracks) >= 2:
            return (snap(tracks[0] - half), high) if number == 0 else (low, snap(tracks[-1] + half))
    raise ValueError(f"{name}: neither side of the drain strap holds two Metal2 tracks for the input")


def buffer_fingers(layout, name, fingers=4, input_fingers=1, n_width=NMOS_TOP - NMOS_BOTTOM, cell=None):
    """A buffer: an input stage of one or two fingers beside an output stage of several, sharing a source column.

    Columns from the left: the input stage (its drain is net n1), the shared source, then output drains and sources
    in turn. The input pin sits right of the n1 strap, on the input gates, n1 runs on a Metal1 bar above it to a
    poly bar joining the output gates, and the output drains are joined at the input's height further right.
    """
    if fingers % 2:
        raise ValueError(f"{name}: an odd number of output fingers leaves a drain at the cell's side")
    if input_fingers not in (1, 2):
        raise ValueError(f"{name}: the input stage takes one or two fingers, not {input_fingers}")
    gates = input_fingers + fingers
    shared = input_fingers
    drawing = Drawing(layout, name, cell)
    devices = Fingers(drawing, first=0.42, gates=gates, n_width=n_width)
    width = devices.width()
    frame(drawing, width)
    half, space = devices.half, tech.rule("M1_b")
    input_y, inner_y = 4 * M1_PITCH, 5 * M1_PITCH

    for number in range(shared % 2, gates + 1, 2):
        devices.source(number)
    straps = [devices.drain(number, "X") for number in range(shared + 1, gates, 2)]
    drawing.pin("X", straps[0][0], input_y - half, straps[-1][1], input_y + half, at=(straps[0][0] + half, input_y))

    # Input stage, whose gates a poly bar joins under the n1 strap when there are two
    first = devices.drain(shared - 1)
    if input_fingers > 1:
        devices.poly_bar(0, shared - 1, input_y)
    devices.gate_contact(devices.gates[shared - 1], input_y)
    drawing.pin("A", first[1] + space, input_y - half, straps[0][0] - space, input_y + half,
                at=(devices.gates[shared - 1], input_y))

    # n1 to the output gates
    devices.poly_bar(shared, gates - 1, inner_y)
    devices.gate_contact(devices.gates[shared], inner_y)
    contact_right = devices.gates[shared] + devices.contact / 2 + devices.cap
    if straps[0][0] - contact_right < space:
        raise ValueError(f"{name}: n1 comes closer than M1.b to the output strap")
    drawing.box("Metal1", first[0], inner_y - half, contact_right, inner_y + half)
    return drawing.cell


def tap(layout, name="mt_tap", cell=None):
    """One ptap1 above the VSS rail and one ntap1 below the VDD rail, in two sites."""
    rule = tech.rule
    width = 2 * SITE_WIDTH
    left, right = (width - TIE_WIDTH) / 2, (width + TIE_WIDTH) / 2
    if left < TIE_INSET:
        raise ValueError(f"{name}: ties are closer than TGO.a to the cell's side")
    # The strip of pSD above the NWell tie keeps pSD along the top edge as in every other cell; without it,
    # taps placed diagonally in abutting rows leave neighbours' pSD meeting at a corner
    ntap_bottom = NTAP_BOTTOM
    if ntap_bottom + TIE_HEIGHT > ROW_HEIGHT - TIE_INSET:
        raise ValueError(f"{name}: the NWell tie is closer than TGO.a to the cell's top")

    # The band stops short of the NWell tie
    psd_top = snap(ntap_bottom - rule("pSD_d1") - TIE_MARGIN)
    drawing = Drawing(layout, name, cell)
    frame(drawing, width, psd_top)

    contact, enclosure, cap = rule("Cnt_a"), rule("Cnt_c"), rule("M1_c1")
    strap_left, strap_right = (width - contact) / 2 - TIE_MARGIN, (width + contact) / 2 + TIE_MARGIN

    # Substrate tie
    ptap_bottom, ptap_top = PTAP_BOTTOM, PTAP_BOTTOM + TIE_HEIGHT
    drawing.box("Activ", left, ptap_bottom, right, ptap_top)
    grow = rule("pSD_c1")
    drawing.box("pSD", left - grow, ptap_bottom - grow, right + grow, ptap_top + grow)
    _, high = drawing.contacts(left, right, ptap_bottom + enclosure, ptap_top - enclosure)
    drawing.box("Metal1", strap_left, 0, strap_right, high + cap)

    # NWell tie
    ntap_top = ntap_bottom + TIE_HEIGHT
    drawing.box("Activ", left, ntap_bottom, right, ntap_top)
    drawing.box("pSD", 0, ntap_top + rule("pSD_d1") + TIE_MARGIN, width, ROW_HEIGHT)
    low, _ = drawing.contacts(left, right, ntap_bottom + enclosure, ntap_top - enclosure)
    drawing.box("Metal1", strap_left, low - cap, strap_right, ROW_HEIGHT)
    return drawing.cell


def fill(layout, name="mt_fill_1", sites=1, cell=None):
    drawing = Drawing(layout, name, cell)
    frame(drawing, sites * SITE_WIDTH)
    return drawing.cell


def tie(layout, name, level=1, cell=None):
    """A tie cell of one finger: one device is diode-connected on the internal net n, whose level turns the other on.

    level 1 (HI): the NMOS holds n near VSS and the PMOS drives HI from VDD. level 0 (LO): the PMOS holds n near VDD
    and the NMOS drives LO to VSS. The common gate is n, so no gate sits on the pin.
    """
    if level not in (0, 1):
        raise ValueError(f"{name}: a tie drives level 0 or 1, not {level}")
    rule = tech.rule
    contact, cap, space = rule("Cnt_a"), rule("M1_c1"), rule("M1_b")
    finger = one_finger(layout, name, NMOS_TOP - NMOS_BOTTOM, PMOS_TOP - PMOS_BOTTOM, cell)
    drawing, drain, centre = finger.drawing, finger.drain, finger.centre
    n_low, p_high = finger.n_contacts[0], finger.p_contacts[1]

    # Gate contact on the Metal1 track next to the diode's side, so that the pin's strap can reach past the gap
    gate_y = (4 if level else 5) * M1_PITCH
    low, high = gate_y - contact / 2, gate_y + contact / 2
    if low - NMOS_TOP < rule("Cnt_e") or PMOS_BOTTOM - high < rule("Cnt_e"):
        raise ValueError(f"{name}: the gate contact does not fit between the devices")
    drawing.box("Cont", centre - contact / 2, low, centre + contact / 2, high)

    # n: the diode's drain strap and a bar to the gate contact, exactly one contact high
    drawing.box("Metal1", centre - contact / 2 - cap, low, drain + contact / 2, high)
    if level:
        drawing.box("Metal1", drain - contact / 2, n_low - cap, drain + contact / 2, high)
    else:
        drawing.box("Metal1", drain - contact / 2, low, drain + contact / 2, p_high + cap)

    # Output strap on the drain's Metal2 track, reaching into the gap up to M1.b from n
    half = snap((rule("V1_a") + 2 * rule("V1_c")) / 2 + PIN_SLACK)
    port = "HI" if level else "LO"
    if level:
        bottom, top = high + space, p_high + cap
    else:
        bottom, top = n_low - cap, low - space
    drawing.pin(port, drain - half, bottom, drain + half, top, at=(drain, (bottom + top) / 2))
    return drawing.cell


def inverter_cell(layout, name, fingers=1, n_width=NMOS_TOP - NMOS_BOTTOM, p_width=PMOS_TOP - PMOS_BOTTOM, cell=None):
    # Several fingers always take the template's full widths
    if fingers == 1:
        return inverter(layout, name, n_width, p_width, cell)
    return inverter_fingers(layout, name, fingers, cell)


# Drawing of each PCell, by the name pcells/library.py registers
PCELLS = {
    "mt_inv": inverter_cell,
    "mt_buf": buffer_fingers,
    "mt_tie": tie,
    "mt_tap": tap,
    "mt_fill": fill,
}
