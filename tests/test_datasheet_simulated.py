"""The datasheets' switching energy and clock balance against a second simulation, at the typical corner."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "views"))

import make_datasheet as sheets  # noqa: E402
from char import characterise, fo4, liberty, measure, spice  # noqa: E402

TYPICAL = "typ_3p30V_25C"
LIBERTY = ROOT / "lib" / f"mt_{TYPICAL}.lib"
# The simulated edges' switching energies differ by 2.9 %, so 2 % catches a swapped edge (see the test below)
ENERGY_TOLERANCE = 0.02
# The tables are taken with a straight input ramp, which makes a buffer's fall some 2 % slower than behind a real
# buffer (Characterisation, section Clock-buffer and tie benches), so the balance is held within 2.5 points
BALANCE_POINTS = 2.5
PROBES = ("v(n2)", "v(n3)", "i(vvdd3)", "i(vvss3)", "i(vload3)")


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.corners() if corner.name == TYPICAL)


def chain_lines(ports):
    """char/fo4.py's chain of five, with its third stage on supplies of its own and its load behind an ammeter."""
    def instance(name, driven_by, driving, vdd="vdd", vss="vss"):
        nodes = {"A": driven_by, "Y": driving, "VDD": vdd, "VSS": vss}
        return f"x{name} {' '.join(nodes[port] for port in ports)} {fo4.CELL}"

    lines = []
    for stage in range(1, fo4.STAGES + 1):
        driven_by = "n3load" if stage == fo4.MEASURED + 1 else f"n{stage - 1}"
        if stage == fo4.MEASURED:
            lines += [instance(f"s{stage}", driven_by, f"n{stage}", "vdd3", "vss3"), f"vload3 n{stage} n{stage}load 0"]
            driving = f"n{stage}load"
        else:
            lines.append(instance(f"s{stage}", driven_by, f"n{stage}"))
            driving = f"n{stage}"
        lines += [instance(f"s{stage}_{other}", driving, f"open{stage}_{other}") for other in range(1, fo4.FANOUT)]
    return lines


def stage_energies(corner, folder):
    """{edge: (fJ, fC)} of the third stage's output edges: VDD times the mean of the charge that its VDD delivers and that
    its VSS takes in, and the charge that went into its load."""
    source = spice.netlist_path(fo4.CELL)
    ports = spice.ports(source, fo4.CELL)
    assert sorted(ports) == ["A", "VDD", "VSS", "Y"], ports
    folder = spice.fresh(folder)
    vdd, ramp = corner.vdd, round(measure.ramp_length(fo4.INPUT_SLEW), 15)
    fall = round(characterise.LEAD + ramp + fo4.SETTLE, 15)
    end = round(fall + ramp + fo4.SETTLE, 15)
    points = [(0, 0), (characterise.LEAD, 0), (characterise.LEAD + ramp, vdd), (fall, vdd), (fall + ramp, 0), (2 * end, 0)]
    stages = [f"vvdd3 vdd3 0 {vdd:g}", "vvss3 vss3 0 0", *chain_lines(ports)]
    body = characterise.template("fo4.sp").substitute(
        netlist=spice.prepared(source, folder), vdd=f"{vdd:g}", ramp=" ".join(f"{at:.15g} {volts:g}" for at, volts in points),
        stages="\n".join(stages), options=characterise.OPTIONS, probes=" ".join(PROBES), step=f"{end / characterise.STEPS / 10:.4g}",
        end=f"{end:.15g}", longest=f"{end / characterise.STEPS:.4g}")
    done = spice.run(folder / "chain", f"FO4 energy of {fo4.CELL}", corner, body)
    times, (before, after, current_vdd, current_vss, current_load) = spice.waves(done.folder / "fo4.txt", len(PROBES))

    found = {}
    # The third stage's input moves with the source, so its output falls in the first window and rises in the second
    for start, stop, edge in ((characterise.LEAD, fall, "fall"), (fall, end, "rise")):
        window = slice(measure.breakpoint_index(times, start, "fo4.txt"), measure.breakpoint_index(times, stop, "fo4.txt") + 1)
        level = after[window][-1] / vdd
        assert abs(level - (edge == "rise")) < 0.002, f"the third stage's output ends at {level:.3f} VDD after its {edge}"
        supplied = measure.charge(times[window], -current_vdd[window])
        returned = measure.charge(times[window], current_vss[window])
        found[edge] = (1e15 * vdd * (supplied + returned) / 2, 1e15 * abs(measure.charge(times[window], current_load[window])))
    return found


@pytest.fixture(scope="module")
def simulated(typical, tmp_path_factory):
    return stage_energies(typical, tmp_path_factory.mktemp("energy"))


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
def clock_bench():
    done = subprocess.run(["signoff", "sim", "signoff/mt.toml", "clkbuf", "--corner", TYPICAL], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return bench_figures(done.stdout, "clkbuf", TYPICAL)


@pytest.mark.parametrize("drive", [4, 8])
def test_clock_balance_against_the_bench(clock_bench, drive):
    points = sheets.cell_fo4(liberty.read(LIBERTY).one("cell", f"mt_clkbuf_{drive}"), LIBERTY)[("A", "X")]
    bench = clock_bench[f"clkbuf_{drive}_skew_pct"]
    assert bench == pytest.approx(sheets.balance({edge: sheets.Point(0, 0, clock_bench[f"clkbuf_{drive}_{edge}_ps"], 0)
                                                  for edge in sheets.EDGES}), abs=0.01)
    assert sheets.balance(points) == pytest.approx(bench, abs=BALANCE_POINTS), (sheets.balance(points), bench)


def main():
    """Print the sheet's switching energy of mt_inv_1 beside the chain's, for the figures in doc/datasheets.md."""
    corner = next(corner for corner in spice.corners() if corner.name == TYPICAL)
    found = stage_energies(corner, characterise.BUILD / "fo4" / "energy")
    points = sheets.cell_fo4(liberty.read(LIBERTY).one("cell", fo4.CELL), LIBERTY, energy=True)[("A", "Y")]
    print(f"{'edge':6}{'sheet fJ':>10}{'chain fJ':>10}{'difference':>12}{'chain load fF':>15}")
    for edge in sheets.EDGES:
        ours = 1000 * sheets.switching_energy(points[edge], corner.vdd)
        print(f"{edge:6}{ours:10.1f}{found[edge][0]:10.1f}{100 * (ours / found[edge][0] - 1):+11.1f}%{found[edge][1] / corner.vdd:15.2f}")


if __name__ == "__main__":
    main()
