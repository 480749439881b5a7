"""The datasheets' switching energy and clock balance against a second simulation, at the typical corner."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "views"))

import make_datasheet as sheets  # noqa: E402
from char import fo4, liberty, spice  # noqa: E402

TYPICAL = "typ_3p30V_25C"
LIBERTY = ROOT / "lib" / f"mt_{TYPICAL}.lib"
# The simulated edges' switching energies differ by 2.9 %, so 2 % catches a swapped edge (see the test below)
ENERGY_TOLERANCE = 0.02
# The tables are taken with a straight input ramp, which makes a buffer's fall some 2 % slower than behind a real
# buffer (Characterisation, section Clock-buffer and tie benches), so the balance is held within 2.5 points
BALANCE_POINTS = 2.5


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
    points = sheets.cell_fo4(liberty.read(LIBERTY).one("cell", fo4.CELL), LIBERTY, energy=True)[("A", "Y")]
    return {edge: 1000 * sheets.switching_energy(points[edge], typical.vdd) for edge in sheets.EDGES}, points


def test_the_chain_loads_the_stage_as_the_sheet_does(typical, simulated, sheet_energy):
    # The charge into four inputs over a full swing, against four pin capacitances of the Liberty, in fF
    _, points = sheet_energy
    for edge in sheets.EDGES:
        assert simulated[edge][1] / typical.vdd == pytest.approx(1000 * points[edge].load, rel=0.02)


@pytest.mark.parametrize("edge", sheets.EDGES)
def test_switching_energy_against_the_chain(simulated, sheet_energy, edge):
    energies, _ = sheet_energy
    assert energies[edge] == pytest.approx(simulated[edge][0], rel=ENERGY_TOLERANCE)


def test_a_swapped_edge_would_be_caught(simulated, sheet_energy):
    energies, _ = sheet_energy
    swapped = [energies["fall"] / simulated["rise"][0] - 1, energies["rise"] / simulated["fall"][0] - 1]
    assert max(abs(difference) for difference in swapped) > ENERGY_TOLERANCE, swapped


def test_half_or_all_of_the_load_energy_would_be_caught(typical, simulated, sheet_energy):
    energies, points = sheet_energy
    for edge in sheets.EDGES:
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
def clock_bench(clock_bench_printed):
    return bench_figures(clock_bench_printed, "clkbuf", TYPICAL)


@pytest.mark.parametrize("drive", [4, 8])
def test_clock_balance_against_the_bench(clock_bench, drive):
    points = sheets.cell_fo4(liberty.read(LIBERTY).one("cell", f"mt_clkbuf_{drive}"), LIBERTY)[("A", "X")]
    bench = clock_bench[f"clkbuf_{drive}_skew_pct"]
    assert bench == pytest.approx(sheets.balance({edge: sheets.Point(0, 0, clock_bench[f"clkbuf_{drive}_{edge}_ps"], 0)
                                                  for edge in sheets.EDGES}), abs=0.01)
    assert sheets.balance(points) == pytest.approx(bench, abs=BALANCE_POINTS), (sheets.balance(points), bench)

