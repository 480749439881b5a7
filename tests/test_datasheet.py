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
from char import liberty, spice  # noqa: E402
from mt import cells  # noqa: E402

TYPICAL = ROOT / "lib" / "mt_typ_3p30V_25C.lib"
SLOW = ROOT / "lib" / "mt_slow_3p00V_125C.lib"
LISTED = cells.read()
CHAINED = [name for name, cell in LISTED.items() if readers.chained(cell)]
INVERTERS = [name for name in CHAINED if LISTED[name].stage == "inverter"]
KNOWN = readers.read_known_errors(sheets.KNOWN_ERRORS, LISTED)
CHAIN = readers.read_chain(sheets.CHAIN, LISTED, [corner.name for corner in spice.corners()])
TOLERANCE = KNOWN.tolerance
SHEET_FO4 = {name: next(iter(figures.cell_fo4(liberty.read(TYPICAL).one("cell", name), TYPICAL).values())) for name in CHAINED}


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

def chain_run(cell, folder):
    """{output edge: (input slew, simulated delay)} in ns of char/fo4.py for one cell, which must run."""
    done = subprocess.run([sys.executable, "char/fo4.py", "--cell", cell, "--out", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, f"char/fo4.py failed on {cell}: {done.stderr.strip()}"
    return chain_rows(done.stdout)


def chain_rows(output):
    found = {}
    for edge in readers.EDGES:
        match = re.search(rf"^{edge}\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[-+][\d.]+%$", output, re.M)
        if not match:
            raise ValueError(f"char/fo4.py prints no {edge} row:\n{output}")
        found[edge] = (float(match[1]) / 1000, float(match[2]) / 1000)
    return found


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    """char/fo4.py's rows of a cell, simulated once a worker."""
    found = {}

    def run(cell):
        if cell not in found:
            found[cell] = chain_run(cell, tmp_path_factory.mktemp(cell))
        return found[cell]
    return run


def chain_figures(cell, rows):
    """{figure: {edge: ns}} of the chain's third stage. An inverter's input falls on the output's rising edge, so the slew
    that it receives on a rising edge is printed in the row of the falling output."""
    other = {"rise": "fall", "fall": "rise"} if cell in INVERTERS else {"rise": "rise", "fall": "fall"}
    return {"delay": {edge: delay for edge, (_, delay) in rows.items()},
            "transition": {edge: rows[other[edge]][0] for edge in readers.EDGES}}


def test_chain_rows_are_read():
    text = ("edge    input slew ps  simulated ps  Liberty ps  difference\nrise            212.2         229.1       228.6       -0.2%\n"
            "fall            243.0         197.7       200.5       +1.4%\nmean                          213.4       214.6       +0.5%\n")
    assert chain_rows(text) == {"rise": (0.2122, 0.2291), "fall": (0.243, 0.1977)}
    assert chain_figures("mt_inv_1", chain_rows(text))["transition"] == {"rise": 0.243, "fall": 0.2122}
    assert chain_figures("mt_buf_2", chain_rows(text))["transition"] == {"rise": 0.2122, "fall": 0.243}
    with pytest.raises(ValueError, match="prints no fall row"):
        chain_rows(text.replace("fall  ", "down  "))


def listed(cell, figure, edge):
    return readers.Miss(cell, figure, edge) in KNOWN.misses


def against_the_chain():
    """Every cell, figure and edge, each listed in doc/cells/known_errors.toml a strict miss with its figures."""
    cases = []
    for cell in CHAINED:
        for figure in readers.FIGURES:
            for edge in readers.EDGES:
                marks = []
                if listed(cell, figure, edge):
                    ours, theirs = getattr(SHEET_FO4[cell][edge], figure), CHAIN.stages[cell][figure][edge]
                    marks.append(pytest.mark.xfail(strict=True, reason=(
                        f"miss: the datasheet's FO4 {edge} {figure} of {cell} at {CHAIN.corner} is {ours * 1000:.1f} ps, "
                        f"{100 * (ours / theirs - 1):+.1f} % against the chain's {theirs * 1000:.1f} ps, past {TOLERANCE * 100:g} % "
                        "(doc/cells/known_errors.toml)")))
                cases.append(pytest.param(cell, figure, edge, marks=marks, id=f"{cell}-{edge}-{figure}"))
    return cases


def test_the_chain_is_at_the_typical_corner():
    assert CHAIN.corner == next(corner.name for corner in spice.corners() if corner.process == "tt")
    assert CHAIN.run == "python3 char/fo4.py --cell CELL"


@pytest.mark.parametrize("cell", INVERTERS)
def test_the_tolerance_is_below_the_edges_difference(chains, cell):
    # An inverter's simulated rise and fall differ by some 16 %, so the tolerance catches a swapped edge there
    delays = chain_figures(cell, chains(cell))["delay"]
    assert abs(delays["rise"] / delays["fall"] - 1) > 2 * TOLERANCE


@pytest.mark.parametrize("cell, figure, edge", against_the_chain())
def test_fo4_against_the_chain(chains, cell, figure, edge):
    assert getattr(SHEET_FO4[cell][edge], figure) == pytest.approx(chain_figures(cell, chains(cell))[figure][edge], rel=TOLERANCE)


@pytest.mark.parametrize("cell", INVERTERS)
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_a_swapped_edge_would_be_caught(chains, cell, edge, other):
    assert SHEET_FO4[cell][edge].delay != pytest.approx(chain_figures(cell, chains(cell))["delay"][other], rel=TOLERANCE)


# The chain's figures, the sheets, the listed misses and signoff/pending agree

@pytest.mark.parametrize("cell", CHAINED)
def test_the_chain_figures_are_a_fresh_run(chains, cell):
    # The file keeps the figures as char/fo4.py prints them, to 0.1 ps
    found = chain_figures(cell, chains(cell))
    for figure in readers.FIGURES:
        for edge in readers.EDGES:
            assert CHAIN.stages[cell][figure][edge] == pytest.approx(found[figure][edge], abs=0.051e-3), (cell, figure, edge)


def chain_section_rows(text):
    """[(figure, verdict)] of a sheet's section FO4 against a simulated chain, None where it has none."""
    if "## FO4 against a simulated chain" not in text:
        return None
    section = text.split("## FO4 against a simulated chain", 1)[1].split("\n## ", 1)[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in section.splitlines() if line.startswith("| ")]
    return [(row[0], row[-1]) for row in rows if row[0] != "figure"]


def test_each_sheet_states_exactly_its_listed_misses():
    for path in sorted((ROOT / "doc" / "cells").glob("mt_*.md")):
        rows = chain_section_rows(path.read_text())
        if path.stem not in CHAINED:
            assert rows is None, f"{path.name} compares with a chain that doc/cells/chain.toml does not hold"
            continue
        (output,) = LISTED[path.stem].outputs
        past = [figure for figure, verdict in rows if verdict.startswith("past")]
        wanted = [f"{output} {miss.edge} {miss.figure}" for miss in KNOWN.misses if miss.cell == path.stem]
        assert sorted(past) == sorted(wanted), f"{path.name} states {past}, doc/cells/known_errors.toml lists {wanted}"
        assert len(rows) == 4, f"{path.name} gives {len(rows)} figures against the chain"


def test_the_pending_row_stands_while_a_miss_is_listed():
    pending = (ROOT / "signoff" / "pending").read_text()
    assert ("plan:figure:datasheet_fo4_chain" in pending) == bool(KNOWN.misses)


def test_chain_section_rows_are_read():
    text = ("## FO4 against a simulated chain\n\n| figure | this sheet (ps) | chain (ps) | difference | against 5 % |\n"
            "|---|---|---|---|---|\n| Y rise delay | 214.8 | 229.1 | -6.3 % | past, a known error |\n"
            "| Y fall delay | 191.5 | 197.7 | -3.1 % | within |\n\n## Switching energy\n| typ_3p30V_25C | Y rise | 3.3 |\n")
    assert chain_section_rows(text) == [("Y rise delay", "past, a known error"), ("Y fall delay", "within")]
    assert chain_section_rows("## Switching energy\n") is None


# A figure on the wrong side of the tolerance for its listing stops the generator, on either side

def chain_file(tmp_path, cell, key, value):
    text = sheets.CHAIN.read_text()
    start = text.index(f'cell = "{cell}"')
    at = text.index(f"{key} = ", start)
    stop = text.index("\n", at)
    path = tmp_path / "chain.toml"
    path.write_text(text[:at] + f"{key} = {value:.4f}" + text[stop:])
    return path


def chain_ps(ours, side, factor):
    """The chain's figure that puts the sheet's a thousandth of the tolerance past it or short of it."""
    return 1000 * ours / (1 + side * TOLERANCE * factor)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)])
def test_a_listed_miss_within_the_tolerance_fails(tmp_path, capsys, side, factor, passes):
    ours = SHEET_FO4["mt_inv_1"]["rise"].delay
    theirs = chain_ps(ours, side, factor)
    assert (abs(ours / (theirs / 1000) - 1) > TOLERANCE) == passes
    code, out = generate(tmp_path, "--chain", str(chain_file(tmp_path, "mt_inv_1", "delay_rise_ps", theirs)))
    if passes:
        assert code == 0
        assert f"| Y rise delay | {ps_text(ours)} | {ps_text(theirs / 1000)} |" in (out / "mt_inv_1.md").read_text()
    else:
        assert code == 1
        assert "so it is no longer a known error" in capsys.readouterr().err


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_an_unlisted_figure_past_the_tolerance_fails(tmp_path, capsys, side, factor, passes):
    ours = SHEET_FO4["mt_buf_2"]["fall"].transition
    theirs = chain_ps(ours, side, factor)
    code, out = generate(tmp_path, "--chain", str(chain_file(tmp_path, "mt_buf_2", "transition_fall_ps", theirs)))
    if passes:
        assert code == 0
        assert f"| X fall transition | {ps_text(ours)} | {ps_text(theirs / 1000)} |" in (out / "mt_buf_2.md").read_text()
    else:
        assert code == 1
        assert re.search(r"fall transition of mt_buf_2 .* past 5 %, and doc/cells/known_errors\.toml does not list it",
                         capsys.readouterr().err)


def ps_text(ns):
    return f"{ns * 1000:.1f}"


# Area by hand

def test_the_index_gives_mt_inv_1_its_area_ratio():
    # 1.92 x 4.62 um = 8.8704 um2 against the kit's 5.4432 um2 for sg13g2_inv_1
    row = next(line for line in (ROOT / "doc" / "cells" / "index.md").read_text().splitlines() if line.startswith("| [mt_inv_1]"))
    assert row.split(" | ")[1:5] == ["8.870", "sg13g2_inv_1", "5.443", f"{8.8704 / 5.4432:.2f}"]
