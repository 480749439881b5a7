"""Datasheets and their FO4 figures."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "views"))

import datasheet_figures as figures  # noqa: E402
import datasheet_readers as readers  # noqa: E402
import make_datasheet as sheets  # noqa: E402
from char import fo4, liberty, spice  # noqa: E402
from mt import cells  # noqa: E402

TYPICAL = ROOT / "lib" / "mt_typ_3p30V_25C.lib"
SLOW = ROOT / "lib" / "mt_slow_3p00V_125C.lib"
CHAIN_CORNER = "typ_3p30V_25C"
KNOWN = readers.read_known_errors(sheets.KNOWN_ERRORS, cells.read(), [corner.name for corner in spice.corners()])
# The simulated rise and fall of mt_inv_1 differ by 16 %, so the tolerance of 5 % catches a swapped edge.
TOLERANCE = KNOWN.tolerance
SHEET_FO4 = figures.cell_fo4(liberty.read(TYPICAL).one("cell", fo4.CELL), TYPICAL)[("A", "Y")]


def generate(tmp_path, *extra):
    out = tmp_path / "cells"
    code = sheets.main(["--out", str(out), "--text-only", *extra])
    return code, out


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, f"{old!r} is not in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def fails_with(tmp_path, capsys, words, *extra):
    code, _ = generate(tmp_path, *extra)
    assert code == 1
    assert re.search(words, capsys.readouterr().err), "the generator fails with another message"


# Committed sheets

def test_committed_sheets_are_a_fresh_run(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    fresh = {path.name: path.read_text() for path in out.glob("*.md")}
    committed = {path.name: path.read_text() for path in (ROOT / "doc" / "cells").glob("*.md")}
    assert sorted(committed) == sorted(fresh), "doc/cells holds other sheets than the cell list gives; run make datasheets"
    for name, text in fresh.items():
        assert committed[name] == text, f"doc/cells/{name} differs from a fresh run; run make datasheets"


def test_every_cell_has_its_pictures():
    names = [line.split('"')[1] for line in (ROOT / "cells" / "cells.toml").read_text().splitlines() if line.startswith("name =")]
    for name in names:
        text = (ROOT / "doc" / "cells" / f"{name}.md").read_text()
        for picture in re.findall(r"!\[[^]]*\]\(([^)]+)\)", text):
            assert (ROOT / "doc" / "cells" / picture).is_file(), f"{name}.md shows {picture}, which is not committed"


def test_the_corner_order_does_not_follow_the_arguments(tmp_path):
    first = generate(tmp_path / "one", "--lib", str(SLOW), str(TYPICAL))[1]
    second = generate(tmp_path / "two", "--lib", str(TYPICAL), str(SLOW))[1]
    assert (first / "mt_inv_1.md").read_text() == (second / "mt_inv_1.md").read_text()
    assert (first / "mt_inv_1.md").read_text().index("typ_3p30V_25C |") < (first / "mt_inv_1.md").read_text().index("slow_3p00V_125C |")


def test_a_tie_cell_gets_a_sheet_without_fo4(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    text = (out / "mt_tiehi.md").read_text()
    assert "a tie-high cell (HI = 1)" in text and "FO4" not in text
    assert "| cell_leakage_power | 0 | 0 | 0 |" in text
    assert "sg13g2_tiehi (kit) | 7.258 |" in text


# Bad views

def test_a_missing_liberty_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, r"no Liberty .*nowhere\.lib", "--lib", str(TYPICAL), str(tmp_path / "nowhere.lib"))


def test_no_typical_liberty_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, "no Liberty file of the typical corner typ_3p30V_25C", "--lib", str(SLOW))


def test_a_cell_absent_from_the_liberty_fails(tmp_path, capsys):
    path = edited(tmp_path, SLOW, "cell (mt_inv_4)", "cell (mt_inv_x)")
    fails_with(tmp_path, capsys, r"mt_slow_3p00V_125C\.lib has no cell mt_inv_4", "--lib", str(TYPICAL), str(path))


@pytest.mark.parametrize("old, new, words", [
    ('"0.0326079, ', '"', r"cell mt_inv_1, arc A to Y: .*48 values for 7 by 7"),
    ('"0.0326079', '"0.03x', "values is not a list of numbers"),
    ('index_2 ("0.001, 0.004', 'index_2 ("0.004, 0.001', "has an index_2 that does not rise"),
    ('"0.0326079', '"nan', "holds a value that is not a number"),
])
def test_a_garbled_table_fails(tmp_path, capsys, old, new, words):
    text = TYPICAL.read_text()
    start = text.index("cell (mt_inv_1)")
    at = text.index("cell_rise", start)
    at = text.index(old, at)
    path = tmp_path / TYPICAL.name
    path.write_text(text[:at] + new + text[at + len(old):])
    fails_with(tmp_path, capsys, words, "--lib", str(path), str(SLOW))


def test_a_cut_liberty_fails(tmp_path, capsys):
    path = tmp_path / TYPICAL.name
    path.write_text(TYPICAL.read_text()[:10000])
    fails_with(tmp_path, capsys, "cut off", "--lib", str(path), str(SLOW))


def test_a_liberty_that_names_no_source_fails(tmp_path, capsys):
    path = edited(tmp_path, TYPICAL, "/* Generated by char/characterise.py", "/* Written by char/characterise.py")
    fails_with(tmp_path, capsys, "does not say in its first line what generated it", "--lib", str(path), str(SLOW))


def test_other_units_fail(tmp_path, capsys):
    path = edited(tmp_path, TYPICAL, 'time_unit : "1ns"', 'time_unit : "1ps"')
    fails_with(tmp_path, capsys, "time_unit '1ps'", "--lib", str(path), str(SLOW))


def test_a_lef_of_another_size_fails(tmp_path, capsys):
    folder = tmp_path / "lef"
    folder.mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        (folder / path.name).write_text(path.read_text().replace("SIZE 1.920 BY", "SIZE 2.400 BY"))
    fails_with(tmp_path, capsys, "gives mt_inv_1 an area of 8.8704 um2, its LEF 2.4 by 4.62 um", "--lef", str(folder))


# FO4 by hand

RISE_TRANSITION = (0.02, 0.5, 4.0)  # ns, per ns of input slew, ns per pF
FALL_TRANSITION = (0.01, 0.25, 2.0)
CELL_RISE = (0.01, 0.3, 3.0)
CELL_FALL = (0.02, 0.2, 2.0)
SLEWS = (0.01, 0.1, 1.0)


def linear_library(tmp_path, sense, capacitance, last_load=0.1, slopes=None):
    """A Liberty with one cell whose tables are planes, so interpolation in them is exact."""
    loads = (0.001, 0.01, last_load)
    planes = {"cell_rise": CELL_RISE, "cell_fall": CELL_FALL, "rise_transition": RISE_TRANSITION, "fall_transition": FALL_TRANSITION}
    if slopes:
        planes["rise_transition"] = (0.02, slopes, 4.0)
        planes["fall_transition"] = (0.01, slopes, 2.0)
    lines = ['/* Generated by hand */', "library (flat) {", 'time_unit : "1ns";', "capacitive_load_unit (1, pf);",
             'leakage_power_unit : "1pW";', "cell (flat_1) {", "area : 1;",
             f"pin (A) {{ direction : input; capacitance : {capacitance!r}; }}",
             "pin (Y) { direction : output;", 'timing () { related_pin : "A";', f"timing_sense : {sense};"]
    for kind, (base, per_slew, per_load) in planes.items():
        rows = ", ".join('"' + ", ".join(f"{base + per_slew * slew + per_load * load:.12g}" for load in loads) + '"' for slew in SLEWS)
        lines += [f"{kind} (t) {{", f'index_1 ("{", ".join(map(str, SLEWS))}");', f'index_2 ("{", ".join(map(str, loads))}");',
                  f"values ({rows});", "}"]
    lines += ["}", "}", "}", "}"]
    path = tmp_path / "flat.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_fo4(inverting, load):
    """The fixed point of the transition planes, worked out in closed form."""
    (rise_base, rise_slope, rise_load), (fall_base, fall_slope, fall_load) = RISE_TRANSITION, FALL_TRANSITION
    rise_alone, fall_alone = rise_base + rise_load * load, fall_base + fall_load * load
    if inverting:
        rise = (rise_alone + rise_slope * fall_alone) / (1 - rise_slope * fall_slope)
        fall = fall_alone + fall_slope * rise
        slews = {"rise": fall, "fall": rise}
    else:
        rise, fall = rise_alone / (1 - rise_slope), fall_alone / (1 - fall_slope)
        slews = {"rise": rise, "fall": fall}
    delays = {"rise": CELL_RISE[0] + CELL_RISE[1] * slews["rise"] + CELL_RISE[2] * load,
              "fall": CELL_FALL[0] + CELL_FALL[1] * slews["fall"] + CELL_FALL[2] * load}
    return slews, delays, {"rise": rise, "fall": fall}


def flat_fo4(path):
    cell = liberty.read(path).one("cell", "flat_1")
    return figures.cell_fo4(cell, path)[("A", "Y")]


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_fo4_against_a_hand_calculation(tmp_path, sense):
    # For the inverter, load 0.04 pF: rise 0.225 / 0.875 = 0.25714 ns, fall 0.09 + 0.25 x 0.25714 = 0.15429 ns
    points = flat_fo4(linear_library(tmp_path, sense, 0.01))
    slews, delays, transitions = hand_fo4(sense == "negative_unate", 0.04)
    for edge in readers.EDGES:
        assert points[edge].load == pytest.approx(0.04)
        assert points[edge].slew == pytest.approx(slews[edge], abs=1e-5)
        assert points[edge].delay == pytest.approx(delays[edge], abs=1e-5)
        assert points[edge].transition == pytest.approx(transitions[edge], abs=1e-5)
    if sense == "negative_unate":
        assert (points["rise"].delay, points["fall"].delay) == pytest.approx((0.17629, 0.15143), abs=1e-5)


@pytest.mark.parametrize("capacitance, passes", [(0.01, True), (0.0100001, False)])
def test_an_fo4_load_past_the_table_fails(tmp_path, capacitance, passes):
    path = linear_library(tmp_path, "negative_unate", capacitance, last_load=0.04)
    if passes:
        assert flat_fo4(path)["rise"].load == pytest.approx(0.04)
    else:
        with pytest.raises(readers.SheetError, match="lies outside"):
            flat_fo4(path)


def test_a_slew_that_never_settles_fails(tmp_path):
    with pytest.raises(readers.SheetError, match="does not settle"):
        flat_fo4(linear_library(tmp_path, "negative_unate", 0.01, slopes=1.5))


def test_an_arc_of_no_sense_fails(tmp_path):
    with pytest.raises(readers.SheetError, match="timing_sense 'non_unate'"):
        flat_fo4(linear_library(tmp_path, "non_unate", 0.01))


# FO4 against the simulated chain

@pytest.fixture(scope="module")
def chain_run():
    """{edge: (input slew, simulated delay)} in ns of char/fo4.py, which must run."""
    done = subprocess.run([sys.executable, "char/fo4.py"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"char/fo4.py failed: {done.stderr.strip()}"
    found = {}
    for edge in readers.EDGES:
        match = re.search(rf"^{edge}\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[-+][\d.]+%$", done.stdout, re.M)
        assert match, f"char/fo4.py prints no {edge} row:\n{done.stdout}"
        found[edge] = (float(match[1]) / 1000, float(match[2]) / 1000)
    return found


@pytest.fixture(scope="module")
def chain(chain_run):
    return {edge: delay for edge, (_, delay) in chain_run.items()}


@pytest.fixture(scope="module")
def sheet_fo4():
    return SHEET_FO4


def chain_figures(chain_run):
    """{figure: {edge: ns}} of the chain's third stage. Its input falls on the output's rising edge, so the slew that it
    receives on a rising edge is printed in the row of the falling output."""
    return {"delay": {edge: delay for edge, (_, delay) in chain_run.items()},
            "transition": {"rise": chain_run["fall"][0], "fall": chain_run["rise"][0]}}


def listed(figure, edge):
    found = [miss for miss in KNOWN.misses if (miss.cell, miss.corner, miss.figure, miss.edge) == (fo4.CELL, CHAIN_CORNER, figure, edge)]
    return found[0] if found else None


def against_the_chain():
    """Every figure and edge, each listed in doc/cells/known_errors.toml a strict miss with its figures."""
    cases = []
    for figure in readers.FIGURES:
        for edge in readers.EDGES:
            miss, marks = listed(figure, edge), []
            if miss:
                ours = getattr(SHEET_FO4[edge], figure)
                marks.append(pytest.mark.xfail(strict=True, reason=(
                    f"miss: the datasheet's FO4 {edge} {figure} of {fo4.CELL} at {CHAIN_CORNER} is {ours * 1000:.1f} ps, "
                    f"{100 * (ours / miss.chain - 1):+.1f} % against the chain's {miss.chain * 1000:.1f} ps, past {TOLERANCE * 100:g} % "
                    "(doc/cells/known_errors.toml)")))
            cases.append(pytest.param(figure, edge, marks=marks, id=f"{edge}-{figure}"))
    return cases


def test_the_tolerance_is_below_the_edges_difference(chain):
    assert abs(chain["rise"] / chain["fall"] - 1) > 2 * TOLERANCE


@pytest.mark.parametrize("figure, edge", against_the_chain())
def test_fo4_against_the_chain(chain_run, sheet_fo4, figure, edge):
    assert getattr(sheet_fo4[edge], figure) == pytest.approx(chain_figures(chain_run)[figure][edge], rel=TOLERANCE)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_a_swapped_edge_would_be_caught(chain, sheet_fo4, edge, other):
    assert sheet_fo4[edge].delay != pytest.approx(chain[other], rel=TOLERANCE)


# Known errors: the sheets, the listed misses and signoff/pending agree

def test_the_known_errors_are_a_fresh_run(chain_run):
    # The file keeps the figures as char/fo4.py prints them, to 0.1 ps
    found = chain_figures(chain_run)
    assert KNOWN.run == "python3 char/fo4.py"
    for miss in KNOWN.misses:
        assert (miss.cell, miss.corner) == (fo4.CELL, CHAIN_CORNER), "char/fo4.py simulates only mt_inv_1 at the typical corner"
        assert miss.chain == pytest.approx(found[miss.figure][miss.edge], abs=0.051e-3), miss


def known_error_rows(text):
    """[(corner, figure)] of a sheet's Known error section, None where it has none."""
    if "## Known error of the Liberty" not in text:
        return None
    section = text.split("## Known error of the Liberty", 1)[1].split("\n## ", 1)[0]
    return [tuple(row.split(" | ")[:2]) for row in re.findall(r"^\| (typ\S+ \| .*?) \|$", section, re.M)
            if not row.startswith("corner")]


def test_each_sheet_states_exactly_its_listed_misses():
    for path in sorted((ROOT / "doc" / "cells").glob("mt_*.md")):
        rows = known_error_rows(path.read_text())
        wanted = [(miss.corner, f"Y {miss.edge} {miss.figure}") for miss in KNOWN.misses if miss.cell == path.stem]
        if wanted:
            assert rows == wanted, f"{path.name} states {rows}, doc/cells/known_errors.toml lists {wanted}; run make datasheets"
        else:
            assert rows is None, f"{path.name} states a known error that doc/cells/known_errors.toml does not list"


def test_the_pending_row_stands_while_a_miss_is_listed():
    pending = (ROOT / "signoff" / "pending").read_text()
    assert ("plan:figure:datasheet_fo4_chain" in pending) == bool(KNOWN.misses)


def test_known_error_rows_are_read():
    text = ("## Known error of the Liberty\n\n| corner | figure | this sheet (ps) |\n|---|---|---|\n"
            "| typ_3p30V_25C | Y rise delay | 214.8 |\n\n## Switching energy\n| typ_3p30V_25C | Y rise | 3.3 |\n")
    assert known_error_rows(text) == [("typ_3p30V_25C", "Y rise delay")]
    assert known_error_rows("## Switching energy\n") is None


# A listed miss that the sheet's figure has come within the tolerance of stops the generator, on either side

@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)])
def test_a_listed_miss_within_the_tolerance_fails(tmp_path, capsys, side, factor, passes):
    # The chain's figure that puts the sheet's rise delay a thousandth of the tolerance past it or short of it
    ours = SHEET_FO4["rise"].delay
    chain_ps = 1000 * ours / (1 - side * TOLERANCE * factor)
    assert (abs(ours / (chain_ps / 1000) - 1) > TOLERANCE) == passes
    path = tmp_path / "known_errors.toml"
    path.write_text(re.sub(r"chain_ps = 229\.1", f"chain_ps = {chain_ps:.4f}", sheets.KNOWN_ERRORS.read_text()))
    code, out = generate(tmp_path, "--known-errors", str(path))
    if passes:
        assert code == 0
        assert f"| {ps_text(ours)} | {ps_text(chain_ps / 1000)} |" in (out / "mt_inv_1.md").read_text()
    else:
        assert code == 1
        assert "so it is no longer a known error" in capsys.readouterr().err


def ps_text(ns):
    return f"{ns * 1000:.1f}"


# Area by hand

def test_the_index_gives_mt_inv_1_its_area_ratio():
    # 1.92 x 4.62 um = 8.8704 um2 against the kit's 5.4432 um2 for sg13g2_inv_1
    row = next(line for line in (ROOT / "doc" / "cells" / "index.md").read_text().splitlines() if line.startswith("| [mt_inv_1]"))
    assert row.split(" | ")[1:5] == ["8.870", "sg13g2_inv_1", "5.443", f"{8.8704 / 5.4432:.2f}"]
