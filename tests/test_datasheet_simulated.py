"""The datasheets' switching energy and clock balance against a second simulation, at the typical corner."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "views"))

import datasheet_figures as figures  # noqa: E402
import datasheet_readers as readers  # noqa: E402
from char import fo4, liberty, spice  # noqa: E402

TYPICAL = "typ_3p30V_25C"
LIBERTY = ROOT / "lib" / f"mt_{TYPICAL}.lib"
# The simulated edges' switching energies differ by 2.9 %, so 2 % catches a swapped edge (see the test below)
ENERGY_TOLERANCE = 0.02
# The tables are taken with a straight input ramp, which makes a buffer's fall some 2 % slower than behind a real
# buffer (Characterisation, section Clock-buffer and tie benches), so the balance is held within 2.5 points
BALANCE_POINTS = 2.5
# The sheets' FO4 delays lie 3.6 to 6.6 % above the bench's, whose stage receives a shorter input slew (about 49 ps against
# 84 ps). 10 % holds them, catches a factor of 2 either way and a swapped edge wherever the two differ by more than 20 %
BENCH_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.corners() if corner.name == TYPICAL)


@pytest.fixture(scope="module")
def simulated(typical, tmp_path_factory):
    """{edge: (fJ, fC)} of char/fo4.py's measured stage: its energy and the charge into its load."""
    found = fo4.simulate(typical, spice.netlist_path(fo4.CELL), tmp_path_factory.mktemp("energy"))
    return {edge: (1e15 * energy, 1e15 * charge) for edge, (_, _, energy, charge) in found.items()}


@pytest.fixture(scope="module")
def sheet_energy(typical):
    points = figures.cell_fo4(liberty.read(LIBERTY).one("cell", fo4.CELL), LIBERTY, energy=True)[("A", "Y")]
    return {edge: 1000 * figures.switching_energy(points[edge], typical.vdd) for edge in readers.EDGES}, points


def test_the_chain_loads_the_stage_as_the_sheet_does(typical, simulated, sheet_energy):
    # The charge into four inputs over a full swing, against four pin capacitances of the Liberty, in fF
    _, points = sheet_energy
    for edge in readers.EDGES:
        assert simulated[edge][1] / typical.vdd == pytest.approx(1000 * points[edge].load, rel=0.02)


@pytest.mark.parametrize("edge", readers.EDGES)
def test_switching_energy_against_the_chain(simulated, sheet_energy, edge):
    energies, _ = sheet_energy
    assert energies[edge] == pytest.approx(simulated[edge][0], rel=ENERGY_TOLERANCE)


def test_a_swapped_edge_would_be_caught(simulated, sheet_energy):
    energies, _ = sheet_energy
    swapped = [energies["fall"] / simulated["rise"][0] - 1, energies["rise"] / simulated["fall"][0] - 1]
    assert max(abs(difference) for difference in swapped) > ENERGY_TOLERANCE, swapped


def test_half_or_all_of_the_load_energy_would_be_caught(typical, simulated, sheet_energy):
    energies, points = sheet_energy
    for edge in readers.EDGES:
        load = 1000 * points[edge].load * typical.vdd ** 2 / 2
        for wrong in (energies[edge] - load / 2, energies[edge] + load):
            assert wrong != pytest.approx(simulated[edge][0], rel=ENERGY_TOLERANCE)


# Clock balance against benches/clkbuf_fo4.sp

def bench_figures(output, bench, corner):
    """{name: value} from the line that `signoff sim` prints for one bench and corner."""
    line = re.search(rf"^{bench} {corner}: (.*)$", output, re.M)
    if not line:
        raise ValueError(f"signoff sim printed no figures for {bench} at {corner}:\n{output}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line[1])}


@pytest.mark.parametrize("text", ["", "clkbuf slow_3p00V_125C: clkbuf_4_skew_pct=1.0\n"])
def test_bench_figures_of_another_corner_or_none_fail(text):
    with pytest.raises(ValueError, match="no figures for clkbuf at typ_3p30V_25C"):
        bench_figures(text, "clkbuf", TYPICAL)


@pytest.fixture(scope="module")
def clock_bench(clock_bench_output):
    return bench_figures(clock_bench_output, "clkbuf", TYPICAL)


@pytest.mark.parametrize("drive", [4, 8])
def test_clock_balance_against_the_bench(clock_bench, drive):
    points = figures.cell_fo4(liberty.read(LIBERTY).one("cell", f"mt_clkbuf_{drive}"), LIBERTY)[("A", "X")]
    bench = clock_bench[f"clkbuf_{drive}_skew_pct"]
    assert bench == pytest.approx(figures.balance({edge: figures.Point(0, 0, clock_bench[f"clkbuf_{drive}_{edge}_ps"], 0)
                                                  for edge in readers.EDGES}), abs=0.01)
    assert figures.balance(points) == pytest.approx(bench, abs=BALANCE_POINTS), (figures.balance(points), bench)


# Each edge's delay against the bench, signed

def bench_delays(found, drive):
    """{edge: ps} of one clock buffer from the bench's figures."""
    names = {edge: f"clkbuf_{drive}_{edge}_ps" for edge in readers.EDGES}
    if missing := [name for name in names.values() if name not in found]:
        raise ValueError(f"the bench prints no {', '.join(missing)}")
    return {edge: found[name] for edge, name in names.items()}


def against_bench(sheet, bench):
    """{edge: sheet / bench - 1}, which must lie within BENCH_TOLERANCE on either side."""
    found = {edge: sheet[edge] / bench[edge] - 1 for edge in readers.EDGES}
    past = {edge: f"{100 * difference:+.1f} %" for edge, difference in found.items() if abs(difference) > BENCH_TOLERANCE}
    if past:
        raise ValueError(f"the sheet's delays differ from the bench's by {past}, past {100 * BENCH_TOLERANCE:g} %")
    return found


def sheet_delays(drive):
    points = figures.cell_fo4(liberty.read(LIBERTY).one("cell", f"mt_clkbuf_{drive}"), LIBERTY)[("A", "X")]
    return {edge: 1000 * points[edge].delay for edge in readers.EDGES}


@pytest.mark.parametrize("drive", [4, 8])
def test_clock_delays_against_the_bench(clock_bench, drive):
    differences = against_bench(sheet_delays(drive), bench_delays(clock_bench, drive))
    # The sheet's longer input slew makes it the slower on both edges
    assert all(difference > 0 for difference in differences.values()), differences


@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
                                            (2, False), (0.5, False)])
@pytest.mark.parametrize("edge", readers.EDGES)
def test_the_bench_comparison_just_past_its_limit(factor, passes, edge):
    bench = {"rise": 244.85, "fall": 236.78}
    sheet = dict(bench, **{edge: bench[edge] * factor})
    if passes:
        assert against_bench(sheet, bench)[edge] == pytest.approx(factor - 1)
    else:
        with pytest.raises(ValueError, match=f"'{edge}'"):
            against_bench(sheet, bench)


def test_a_swapped_edge_is_caught_where_the_edges_differ():
    bench = {"rise": 200.0, "fall": 260.0}
    with pytest.raises(ValueError, match="past 10 %"):
        against_bench({"rise": 260.0, "fall": 200.0}, bench)


@pytest.mark.parametrize("drive", [4, 8])
def test_a_swapped_edge_of_a_balanced_buffer_moves_the_balance_by_nothing(clock_bench, drive):
    # The bench's edges differ by 0.2 % at most, so neither the balance nor the comparison above can see a swap
    sheet = sheet_delays(drive)
    swapped = {"rise": sheet["fall"], "fall": sheet["rise"]}
    assert figures.balance({edge: figures.Point(0, 0, value, 0) for edge, value in swapped.items()}) == \
        pytest.approx(figures.balance({edge: figures.Point(0, 0, value, 0) for edge, value in sheet.items()}))
    against_bench(swapped, bench_delays(clock_bench, drive))


@pytest.mark.parametrize("text", ["clkbuf_4_rise_ps=244.85", "clkbuf_4_fall_ps=244.93"])
def test_a_bench_without_an_edge_fails(text):
    found = bench_figures(f"clkbuf typ_3p30V_25C: {text}\n", "clkbuf", TYPICAL)
    with pytest.raises(ValueError, match="the bench prints no clkbuf_4_"):
        bench_delays(found, 4)
