"""Datasheets and their FO4 figures."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "views"))

import make_datasheet as sheets  # noqa: E402
from char import liberty  # noqa: E402

TYPICAL = ROOT / "lib" / "mt_typ_3p30V_25C.lib"
SLOW = ROOT / "lib" / "mt_slow_3p00V_125C.lib"
# The simulated rise and fall of mt_inv_1 differ by 16 %, so a tolerance of 5 % catches a swapped edge.
TOLERANCE = 0.05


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
    folders = {name: tmp_path / name for name in ("lef", "cells", "lib")}
    for name, folder in folders.items():
        folder.mkdir()
        for path in (ROOT / name).iterdir():
            (folder / path.name).write_text(path.read_text())
    (folders["cells"] / "cells.toml").write_text((ROOT / "cells" / "cells.toml").read_text()
                                                 + '\n[[cell]]\nname = "mt_tiehi"\nkind = "tie"\nports = "HI VDD VSS"\n'
                                                 'function = { HI = "1" }\npcell = "mt_tie"\nkit = "sg13g2_tiehi"\n')
    (folders["cells"] / "mt_tiehi.cdl").write_text(".SUBCKT mt_tiehi HI VDD VSS\n*.PININFO HI:O VDD:B VSS:B\n"
                                                   "MP0 HI VSS VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1\n.ENDS\n")
    lef = (ROOT / "lef" / "mt_inv_1.lef").read_text().replace("mt_inv_1", "mt_tiehi")
    (folders["lef"] / "mt_tiehi.lef").write_text(lef)
    tie = ('  cell (mt_tiehi) {\n    area : 8.8704;\n    cell_leakage_power : 12.5;\n'
           '    pin (HI) {\n      direction : output;\n      function : "1";\n    }\n  }\n}\n')
    for path in folders["lib"].glob("*.lib"):
        path.write_text(path.read_text().rstrip()[:-1] + tie)

    code, out = generate(tmp_path, "--list", str(folders["cells"] / "cells.toml"), "--lef", str(folders["lef"]),
                         "--schematics", str(folders["cells"]), "--lib", *map(str, folders["lib"].glob("*.lib")))
    assert code == 0
    text = (out / "mt_tiehi.md").read_text()
    assert "a tie-high cell (HI = 1)" in text and "FO4" not in text and "| cell_leakage_power | 12.5 | 12.5 |" in text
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
    return sheets.cell_fo4(cell, path)[("A", "Y")]


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_fo4_against_a_hand_calculation(tmp_path, sense):
    # For the inverter, load 0.04 pF: rise 0.225 / 0.875 = 0.25714 ns, fall 0.09 + 0.25 x 0.25714 = 0.15429 ns
    points = flat_fo4(linear_library(tmp_path, sense, 0.01))
    slews, delays, transitions = hand_fo4(sense == "negative_unate", 0.04)
    for edge in sheets.EDGES:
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
        with pytest.raises(sheets.SheetError, match="lies outside"):
            flat_fo4(path)


def test_a_slew_that_never_settles_fails(tmp_path):
    with pytest.raises(sheets.SheetError, match="does not settle"):
        flat_fo4(linear_library(tmp_path, "negative_unate", 0.01, slopes=1.5))


def test_an_arc_of_no_sense_fails(tmp_path):
    with pytest.raises(sheets.SheetError, match="timing_sense 'non_unate'"):
        flat_fo4(linear_library(tmp_path, "non_unate", 0.01))


# FO4 against the simulated chain

@pytest.fixture(scope="module")
def chain_run():
    """{edge: (input slew, simulated delay)} in ns of char/fo4.py, which must run."""
    done = subprocess.run([sys.executable, "char/fo4.py"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"char/fo4.py failed: {done.stderr.strip()}"
    found = {}
    for edge in sheets.EDGES:
        match = re.search(rf"^{edge}\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[-+][\d.]+%$", done.stdout, re.M)
        assert match, f"char/fo4.py prints no {edge} row:\n{done.stdout}"
        found[edge] = (float(match[1]) / 1000, float(match[2]) / 1000)
    return found


@pytest.fixture(scope="module")
def chain(chain_run):
    return {edge: delay for edge, (_, delay) in chain_run.items()}


@pytest.fixture(scope="module")
def sheet_fo4():
    return sheets.cell_fo4(liberty.read(TYPICAL).one("cell", "mt_inv_1"), TYPICAL)[("A", "Y")]


def test_the_tolerance_is_below_the_edges_difference(chain):
    assert abs(chain["rise"] / chain["fall"] - 1) > 2 * TOLERANCE


def test_fo4_fall_against_the_chain(chain, sheet_fo4):
    assert sheet_fo4["fall"].delay == pytest.approx(chain["fall"], rel=TOLERANCE)


@pytest.mark.xfail(strict=True, reason="miss: at the FO4 load the tables give a falling transition of 172 ps where the chain's stage "
                   "receives 212 ps, so the datasheet's FO4 rise of 214.8 ps is 6.2 % short of the chain's 229.1 ps")
def test_fo4_rise_against_the_chain(chain, sheet_fo4):
    assert sheet_fo4["rise"].delay == pytest.approx(chain["rise"], rel=TOLERANCE)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_a_swapped_edge_would_be_caught(chain, sheet_fo4, edge, other):
    assert sheet_fo4[edge].delay != pytest.approx(chain[other], rel=TOLERANCE)


@pytest.mark.xfail(strict=True, reason="miss: the tables give FO4 transitions of 205.9 ps rising and 171.9 ps falling where the "
                   "chain's third stage receives 243.0 ps and 212.2 ps, 15 % and 19 % short")
@pytest.mark.parametrize("edge", sheets.EDGES)
def test_fo4_transition_against_the_chain(chain_run, sheet_fo4, edge):
    # The chain's stage input falls on the output's rising edge, so its slew there is a falling transition.
    received = {"fall": chain_run["rise"][0], "rise": chain_run["fall"][0]}
    assert sheet_fo4[edge].transition == pytest.approx(received[edge], rel=TOLERANCE)


# Area by hand

def test_the_index_gives_mt_inv_1_its_area_ratio():
    # 1.92 x 4.62 um = 8.8704 um2 against the kit's 5.4432 um2 for sg13g2_inv_1
    row = next(line for line in (ROOT / "doc" / "cells" / "index.md").read_text().splitlines() if line.startswith("| [mt_inv_1]"))
    assert row.split(" | ")[1:5] == ["8.870", "sg13g2_inv_1", "5.443", f"{8.8704 / 5.4432:.2f}"]
