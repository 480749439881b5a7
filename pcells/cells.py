"""Row cells of the meter-taps library, drawn on the template of docs/template.md."""

import math

import tech
from draw import Drawing
from template import (NMOS_BOTTOM, NMOS_LENGTH, NMOS_TOP, NWELL_EDGE, NWELL_OVERHANG, PMOS_BOTTOM, PMOS_LENGTH,
                      PMOS_TOP, PSD_EDGE, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, TIE_HEIGHT, TIE_INSET, TIE_WIDTH,
                      M1_PITCH, M2_PITCH, snap)


def frame(drawing, width, psd_top=ROW_HEIGHT):
    """Rails, wells, implant band, thick oxide and outline, common to every row cell."""
    height = ROW_HEIGHT
    drawing.box("prBoundary", 0, 0, width, height, "boundary")
    drawing.box("ThickGateOx", 0, 0, width, height)
    drawing.box("NWell", -NWELL_OVERHANG, NWELL_EDGE, width + NWELL_OVERHANG, height + NWELL_OVERHANG)
    drawing.box("pSD", 0, PSD_EDGE, width, psd_top)
    half = RAIL_WIDTH / 2
    drawing.pin("VSS", 0, -half, width, half, at=(width / 2, 0))
    drawing.pin("VDD", 0, height - half, width, height + half, at=(width / 2, height))


def sites(span):
    return math.ceil(round(span / SITE_WIDTH, 6)) * SITE_WIDTH


def inverter(layout, name, n_width=NMOS_TOP - NMOS_BOTTOM, p_width=PMOS_TOP - PMOS_BOTTOM, cell=None):
    """One inverter finger: source on the left, drain on the Metal2 track at three sites."""
    rule = tech.rule
    contact, enclosure, to_gate = rule("Cnt_a"), rule("Cnt_c"), rule("Cnt_f")
    column_pitch = NMOS_LENGTH + 2 * to_gate + contact
    drain = 3 * M2_PITCH
    source = drain - column_pitch
    left, right = source - contact / 2 - enclosure, drain + contact / 2 + enclosure
    width = sites(right + rule("TGO_a"))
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

    # Gate: 0.60 um over the NMOS, 0.50 um over the PMOS, both centred between the contact columns
    centre = (source + drain) / 2
    endcap = rule("Gat_c")
    drawing.box("GatPoly", centre - NMOS_LENGTH / 2, NMOS_BOTTOM - endcap, centre + NMOS_LENGTH / 2, NWELL_EDGE)
    drawing.box("GatPoly", centre - PMOS_LENGTH / 2, NWELL_EDGE, centre + PMOS_LENGTH / 2, PMOS_TOP + endcap)

    # Gate contact on the Metal1 track above the NMOS, under the input pin's Metal2 track
    pin_x = 2 * M2_PITCH
    gate_y = 4 * M1_PITCH
    if gate_y - contact / 2 - n_top < rule("Cnt_e") or NWELL_EDGE - (gate_y + contact / 2) < rule("Cnt_d"):
        raise ValueError(f"{name}: the gate contact does not fit between the devices")
    drawing.box("Cont", pin_x - contact / 2, gate_y - contact / 2, pin_x + contact / 2, gate_y + contact / 2)

    # Source and drain contacts
    n_low, n_high = drawing.contacts(source - contact / 2, source + contact / 2, NMOS_BOTTOM + enclosure, n_top - enclosure)
    drawing.contacts(drain - contact / 2, drain + contact / 2, NMOS_BOTTOM + enclosure, n_top - enclosure)
    p_low, p_high = drawing.contacts(source - contact / 2, source + contact / 2, p_bottom + enclosure, PMOS_TOP - enclosure)
    drawing.contacts(drain - contact / 2, drain + contact / 2, p_bottom + enclosure, PMOS_TOP - enclosure)

    # Source straps to the rails
    cap = rule("M1_c1")
    drawing.box("Metal1", source - contact / 2, 0, source + contact / 2, n_high + cap)
    drawing.box("Metal1", source - contact / 2, p_low - cap, source + contact / 2, ROW_HEIGHT)

    # Pins: wide enough for a Via1 and its enclosure on their Metal2 tracks
    via_pad = rule("V1_a") + 2 * rule("V1_c")
    via_end = rule("V1_a") / 2 + rule("V1_c1")
    half = snap(via_pad / 2 + 0.005)
    drawing.pin("Y", drain - half, n_low - cap, drain + half, p_high + cap, at=(drain, gate_y))
    first, last = 3 * M1_PITCH, 6 * M1_PITCH
    drawing.pin("A", pin_x - half, first - via_end, pin_x + half, last + via_end, at=(pin_x, gate_y))
    return drawing.cell


def tap(layout, name="mt_tap", cell=None):
    """One ptap1 above the VSS rail and one ntap1 below the VDD rail, in two sites."""
    rule = tech.rule
    width = 2 * SITE_WIDTH
    left, right = (width - TIE_WIDTH) / 2, (width + TIE_WIDTH) / 2
    if left < TIE_INSET:
        raise ValueError(f"{name}: ties are closer than TGO.a to the cell's side")
    ntap_bottom = ROW_HEIGHT - TIE_INSET - TIE_HEIGHT

    # The band stops short of the NWell tie, with margin over pSD.d1
    psd_top = snap(ntap_bottom - rule("pSD_d1") - 0.02)
    drawing = Drawing(layout, name, cell)
    frame(drawing, width, psd_top)

    contact, enclosure, cap = rule("Cnt_a"), rule("Cnt_c"), rule("M1_c1")
    strap_left, strap_right = (width - contact) / 2 - 0.02, (width + contact) / 2 + 0.02

    # Substrate tie
    ptap_bottom, ptap_top = TIE_INSET, TIE_INSET + TIE_HEIGHT
    drawing.box("Activ", left, ptap_bottom, right, ptap_top)
    grow = rule("pSD_c1")
    drawing.box("pSD", left - grow, ptap_bottom - grow, right + grow, ptap_top + grow)
    _, high = drawing.contacts(left, right, ptap_bottom + enclosure, ptap_top - enclosure)
    drawing.box("Metal1", strap_left, 0, strap_right, high + cap)

    # NWell tie
    ntap_top = ntap_bottom + TIE_HEIGHT
    drawing.box("Activ", left, ntap_bottom, right, ntap_top)
    low, _ = drawing.contacts(left, right, ntap_bottom + enclosure, ntap_top - enclosure)
    drawing.box("Metal1", strap_left, low - cap, strap_right, ROW_HEIGHT)
    return drawing.cell


def fill(layout, name="mt_fill_1", count=1, cell=None):
    drawing = Drawing(layout, name, cell)
    frame(drawing, count * SITE_WIDTH)
    return drawing.cell


CELLS = {
    "mt_inv_1": inverter,
    "mt_tap": tap,
    "mt_fill_1": fill,
}
