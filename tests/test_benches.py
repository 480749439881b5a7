"""The benches of signoff/mt.toml against a second simulation and against the typical Liberty, at one point each."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import liberty, spice  # noqa: E402

CONFIG = "signoff/mt.toml"
TYPICAL = "typ_3p30V_25C"


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.corners() if corner.name == TYPICAL)


def figures(output, bench, corner):
    """{name: value} from the line that `signoff sim` prints for one bench and corner."""
    line = re.search(rf"^{bench} {corner}: (.*)$", output, re.M)
    if not line:
        raise ValueError(f"signoff sim printed no figures for {bench} at {corner}:\n{output}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line[1])}


def simulated(bench, folder):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", TYPICAL, "--out", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout, bench, TYPICAL)


def test_figures_are_read():
    text = "tie typ_3p30V_25C: tiehi_offset_pct=3.1351, tielo_offset_pct=2.1966\n"
    assert figures(text, "tie", TYPICAL) == {"tiehi_offset_pct": 3.1351, "tielo_offset_pct": 2.1966}


@pytest.mark.parametrize("text", ["", "tie slow_3p00V_125C: tiehi_offset_pct=5.0\n", "clkbuf typ_3p30V_25C: x=1\n"])
def test_figures_of_another_bench_or_corner_fail(text):
    with pytest.raises(ValueError, match="no figures for tie at typ_3p30V_25C"):
        figures(text, "tie", TYPICAL)


# Tie levels

def tie_offsets(corner, folder, ohms):
    """{port: percent of VDD} of each tie on the schematic netlists, with the bench's resistor to the other rail.

    The mt_inv_8 inputs of the bench draw no current at DC, so they are left out.
    """
    lines = []
    for cell, node, rail in (("mt_tiehi", "high", "vss"), ("mt_tielo", "low", "vdd")):
        netlist = spice.prepared(ROOT / "cells" / f"{cell}.cdl", folder)
        lines += [f'.include "{netlist}"', f"x{node} {node} vdd vss {cell}", f"r{node} {node} {rail} {ohms:g}"]
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", ".control", "op",
              f"let high_pct = 100 * ({corner.vdd:g} - v(high)) / {corner.vdd:g}", f"let low_pct = 100 * v(low) / {corner.vdd:g}",
              "print high_pct low_pct", "quit", ".endc"]
    done = spice.run(folder / f"tie{ohms:g}", "tie levels again", corner, "\n".join(lines))
    values = spice.printed(done.log, ["high_pct", "low_pct"])
    return {"HI": values["high_pct"], "LO": values["low_pct"]}


def test_tie_levels_against_the_schematic(tmp_path, typical):
    deck = (ROOT / "benches" / "tie_load.sp").read_text()
    resistors = re.findall(r"^r\w+ (high|low) (vss|vdd) (\d+)k\s*$", deck, re.M)
    assert sorted(resistors) == [("high", "vss", "100"), ("low", "vdd", "100")], resistors
    ohms = 1e3 * float(resistors[0][2])

    bench = simulated("tie", tmp_path / "sim")
    second = tie_offsets(typical, tmp_path, ohms)
    assert bench["tiehi_offset_pct"] == pytest.approx(second["HI"], rel=0.03)
    assert bench["tielo_offset_pct"] == pytest.approx(second["LO"], rel=0.03)

    # A tenth of the resistor draws ten times the current, far outside the tolerance above
    heavier = tie_offsets(typical, tmp_path, ohms / 10)
    assert heavier["HI"] > 5 * second["HI"] and heavier["LO"] > 5 * second["LO"]


# Clock-buffer balance

def liberty_delays(path, cell, input_slews, fanout=4):
    """{edge: ps} of the typical Liberty at each edge's input slew (ps) and fanout times the cell's own pin capacitance.

    The buffer does not invert, so its output rises with its input.
    """
    found = liberty.read(path).one("cell", cell)
    capacitance = fanout * float(found.one("pin", "A").get("capacitance"))
    timing = found.one("pin", "X").one("timing")
    delays = {}
    for edge in ("rise", "fall"):
        first, second, values = timing.one(f"cell_{edge}").table()
        delays[edge] = 1e3 * liberty.interpolate(first, second, values, input_slews[edge] / 1e3, capacitance)
    return delays


def skew(delays):
    return 200 * abs(delays["rise"] - delays["fall"]) / (delays["rise"] + delays["fall"])


@pytest.fixture(scope="module")
def clock_bench(clock_bench_output):
    return figures(clock_bench_output, "clkbuf", TYPICAL)


@pytest.mark.parametrize("drive", [4, 8])
def test_clock_buffer_balance_against_the_liberty(clock_bench, drive):
    name = f"clkbuf_{drive}"
    bench = {edge: clock_bench[f"{name}_{edge}_ps"] for edge in ("rise", "fall")}
    slews = {edge: clock_bench[f"{name}_input_{edge}_ps"] for edge in ("rise", "fall")}
    table = liberty_delays(ROOT / "lib" / f"mt_{TYPICAL}.lib", f"mt_{name}", slews)

    assert clock_bench[f"{name}_skew_pct"] == pytest.approx(skew(bench), abs=0.01)
    for edge in ("rise", "fall"):
        assert table[edge] == pytest.approx(bench[edge], rel=0.05), (edge, table, bench)
    # The tables are taken with a straight input ramp, which makes the fall some 2 % slower than behind a real
    # buffer, so their skew is within 2.5 points of the bench's rather than equal to it
    assert skew(table) == pytest.approx(skew(bench), abs=2.5), (table, bench)

    # Half or twice the load would put the tables' delays outside the 5 % above
    halved = liberty_delays(ROOT / "lib" / f"mt_{TYPICAL}.lib", f"mt_{name}", slews, fanout=2)
    doubled = liberty_delays(ROOT / "lib" / f"mt_{TYPICAL}.lib", f"mt_{name}", slews, fanout=8)
    assert all(halved[edge] < 0.95 * bench[edge] and doubled[edge] > 1.05 * bench[edge] for edge in bench)
