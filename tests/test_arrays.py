"""The drawn arrays against their description: the stacked geometry, h, the terminals' places and the 20 um reach."""

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))

import arrays  # noqa: E402
import tech  # noqa: E402
from draw import new_layout  # noqa: E402

DESCRIBED = {array.name: array for array in arrays.read()}
GRID = tech.rule("grid")
LIMIT = min(tech.rule("LU_a"), tech.rule("LU_b"))
# Sides of the polygons that stand in for a circle of reach
SIDES = 256


class Drawn:
    """The flattened shapes of one array, in um."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        activ, gates = self.region("Activ"), self.region("GatPoly")
        self.nwell = self.region("NWell")
        devices = activ.interacting(gates)
        self.nmos, self.pmos = devices.outside(self.nwell), devices.inside(self.nwell)
        dots = activ.not_interacting(gates)
        self.ptap, self.ntap = dots.outside(self.nwell).inside(self.region("pSD")), dots.inside(self.nwell)
        assert (dots - self.ptap - self.ntap).is_empty(), "Activ that is neither a device nor a tie"

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*tech.layer(name)))).merged()

    def boxes(self, region):
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def well_edges(self, x):
        """(bottom, top) of each NWell span on the vertical line at x."""
        dbu = self.layout.dbu
        line = db.Region(db.DBox(x - dbu, -1e4, x + dbu, 1e4).to_itype(dbu))
        return sorted((box.bottom, box.top) for box in self.boxes(self.nwell & line))


@pytest.fixture(scope="module")
def drawn(built_arrays):
    return {name: Drawn(built_arrays / f"{name}.gds") for name in DESCRIBED}


def centre(box):
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def lines_and_terminals(found, dots, devices):
    """Tap rows' contact lines (y), their dots, and the terminals, which sit at the height of their row's devices."""
    levels = [(box.bottom, box.top) for box in found.boxes(devices)]
    terminals = [box for box in found.boxes(dots) if any(box.bottom < high and box.top > low for low, high in levels)]
    taps = [box for box in found.boxes(dots) if box not in terminals]
    return sorted({round(centre(box)[1], 4) for box in taps}), taps, terminals


@pytest.mark.parametrize("name", DESCRIBED)
def test_every_nmos_lies_between_its_ptap1_line_and_the_well_edge_h_apart(drawn, name):
    found, h = drawn[name], DESCRIBED[name].h
    lines, _, _ = lines_and_terminals(found, found.ptap, found.nmos)
    assert found.boxes(found.nmos)
    for box in found.boxes(found.nmos):
        x = centre(box)[0]
        edge = min(bottom for bottom, _ in found.well_edges(x) if bottom >= box.top)
        line = max(y for y in lines if y < box.bottom)
        assert line < box.bottom and box.top < edge
        assert abs(edge - line - h) <= GRID, (name, box, line, edge)


@pytest.mark.parametrize("name", DESCRIBED)
def test_every_pmos_lies_between_the_well_edge_and_its_ntap1_line_h_apart(drawn, name):
    found, h = drawn[name], DESCRIBED[name].h
    lines, _, _ = lines_and_terminals(found, found.ntap, found.pmos)
    assert found.boxes(found.pmos)
    for box in found.boxes(found.pmos):
        x = centre(box)[0]
        edge = max(bottom for bottom, top in found.well_edges(x) if bottom <= box.bottom and top >= box.top)
        line = min(y for y in lines if y > box.top)
        assert edge < box.bottom and box.top < line
        assert abs(line - edge - h) <= GRID, (name, box, edge, line)


@pytest.mark.parametrize("name", DESCRIBED)
@pytest.mark.parametrize("well", ["NMOS", "PMOS"])
def test_terminals_sit_midway_between_tap_columns_at_the_well_edge(drawn, name, well):
    found, array = drawn[name], DESCRIBED[name]
    dots, devices = (found.ptap, found.nmos) if well == "NMOS" else (found.ntap, found.pmos)
    _, taps, terminals = lines_and_terminals(found, dots, devices)
    columns = sorted({round(centre(box)[0], 4) for box in taps})
    assert len(columns) == array.periods + 1
    assert all(abs(right - left - array.pitch_um) < 1e-6 for left, right in zip(columns, columns[1:]))
    assert len(terminals) == array.periods * array.rows
    for box in terminals:
        x = centre(box)[0]
        assert min(abs(x - column - array.pitch_um / 2) for column in columns) < 1e-6, (name, well, box)
        edges = [edge for span in found.well_edges(x) for edge in span]
        if well == "NMOS":
            assert min(edge - box.top for edge in edges if edge >= box.top) == pytest.approx(tech.rule("NW_f1"), abs=1e-6)
        else:
            assert min(box.bottom - edge for edge in edges if edge <= box.bottom) == pytest.approx(tech.rule("NW_e1"), abs=1e-6)


def reach(found, dots, radius):
    """Every point within radius of a dot, with the circle drawn as a polygon of SIDES sides at that corner radius."""
    dbu = found.layout.dbu
    circle = db.DPolygon([db.DPoint(radius * math.cos(2 * math.pi * k / SIDES), radius * math.sin(2 * math.pi * k / SIDES))
                          for k in range(SIDES)]).to_itype(dbu)
    return dots.minkowski_sum(circle).merged()


@pytest.mark.parametrize("name", DESCRIBED)
def test_no_diffusion_lies_beyond_20_um_of_every_tie_and_terminal(drawn, name):
    # The polygon lies inside the circle, so a diffusion inside it is within the limit by at most 2 nm less
    found = drawn[name]
    for devices, dots in ((found.nmos, found.ptap), (found.pmos, found.ntap)):
        assert (devices - reach(found, dots, LIMIT)).is_empty(), name


def test_cells_are_left_out_at_76p8_um_only():
    layout = new_layout()
    cells = arrays.masters(layout)
    for name, array in DESCRIBED.items():
        where = arrays.plan(array, layout, cells)
        assert bool(where.left_out()) == (array.pitch_um > 40), name


def test_every_cell_left_out_would_lie_beyond_20_um(drawn):
    # The polygon is drawn round the circle this time, so a diffusion that leaves it is beyond the limit for sure
    array = DESCRIBED["mt_lu_xp76p8"]
    found = drawn[array.name]
    layout = new_layout()
    cells = arrays.masters(layout)
    where = arrays.plan(array, layout, cells)
    assert where.left_out()
    master = cells[arrays.INVERTER]
    outer = LIMIT / math.cos(math.pi / SIDES)
    near = {"NMOS": reach(found, found.ptap, outer), "PMOS": reach(found, found.ntap, outer)}
    for slot in where.left_out():
        trans = slot.placed.trans().to_itrans(layout.dbu)
        diffusions = dict(zip(("NMOS", "PMOS"), arrays.reach.diffusions(master, layout)))
        assert any(not (diffusions[well].transformed(trans) - near[well]).is_empty() for well in near), slot


def test_a_row_whose_head_is_out_of_reach_is_refused():
    layout = new_layout()
    with pytest.raises(arrays.ArrayError, match="heading a row"):
        arrays.plan(arrays.Array("far", pitch=400, h=40.0), layout, arrays.masters(layout))


@pytest.mark.parametrize("text, message", [
    ('[[array]]\nname = "a"\npitch = 21\nh = 15.0\n', "a has pitch = 21: it takes an even count of sites"),
    ('[[array]]\nname = "a"\npitch = 20\nh = 0\n', "a has h = 0: it takes a distance above 0 um"),
    ('[[array]]\nname = "a"\npitch = 20\nh = 15.0\nrows = 0\n', "a has rows = 0: it takes one or more"),
    ('[[array]]\nname = "a"\npitch = 20\n', "name, pitch, h"),
    ('[[array]]\nname = "a"\npitch = 20\nh = 15.0\n[[array]]\nname = "a"\npitch = 40\nh = 15.0\n', "twice"),
    ("[[array]\n", "cannot read"),
])
def test_a_bad_description_is_refused(tmp_path, text, message):
    path = tmp_path / "arrays.toml"
    path.write_text(text)
    with pytest.raises(arrays.ArrayError, match=message):
        arrays.read(path)


# The PCell's own figures against hand values

def test_the_stack_heights_are_the_hand_values():
    # P apron: h less the NWell edge (1.86) less the ptap1 centre's height under a flipped row's top (0.27 + 0.32).
    # N apron: h less the PMOS half above the edge (4.62 - 1.86) less the ntap1 centre's height in a flipped row (0.68).
    layout = new_layout()
    where = arrays.plan(DESCRIBED["mt_lu_xp38p4"], layout, arrays.masters(layout))
    assert where.p_apron == pytest.approx(15 - 1.86 - 0.59) and where.n_apron == pytest.approx(15 - 2.76 - 0.68)
    assert where.height == pytest.approx(5 * 4.62 + 2 * (12.55 + 11.56))
    assert where.width == pytest.approx(4 * 38.4 + 0.96)


@pytest.mark.parametrize("x, flip, beyond, hand", [
    (16.13, False, "PMOS", {"PMOS": math.hypot(19.97, 1.14), "NMOS": math.hypot(19.97, 0.33)}),
    (14.495, True, "NMOS", {"NMOS": math.hypot(18.335, 7.99), "PMOS": math.hypot(18.335, 2.5)}),
])
def test_an_inverter_just_past_20_um_in_either_well_is_left_out(x, flip, beyond, hand):
    # One tap at the origin, the inverter in its row or flipped in the row above (tests/cases/arrays)
    layout = new_layout()
    cells = arrays.masters(layout)
    ties = arrays.tie_boxes(layout, cells, [arrays.Placed(arrays.TAP, 0.0, 0.0)])
    slot = arrays.Placed(arrays.INVERTER, x, 4.62 if flip else 0.0, flip)
    found = arrays.worst(layout, cells[arrays.INVERTER], slot, ties)
    assert found == pytest.approx(hand, abs=1e-3)
    assert found[beyond] > 20 > min(found.values()) and not arrays.within(found)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_well_decides_in_either_order(order):
    wells = ["NMOS", "PMOS"][::order]
    assert not arrays.within(dict(zip(wells, (19.0, 20.001))))
    assert arrays.within(dict(zip(wells, (19.0, 20.0))))
