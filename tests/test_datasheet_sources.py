"""The datasheets' other sources: known errors, specification rows, the tap pitch, energy, max_transition and the layout picture."""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "views"))

import datasheet_figures as figures  # noqa: E402
import datasheet_picture as picture  # noqa: E402
import datasheet_readers as readers  # noqa: E402
import make_datasheet as sheets  # noqa: E402
from char import liberty  # noqa: E402
from mt import kit  # noqa: E402
import tech  # noqa: E402

TYPICAL = ROOT / "lib" / "mt_typ_3p30V_25C.lib"
SLOW = ROOT / "lib" / "mt_slow_3p00V_125C.lib"
RULES = kit.path(sheets.KIT_RULES)


def generate(tmp_path, *extra):
    out = tmp_path / "cells"
    return sheets.main(["--out", str(out), "--text-only", *extra]), out


def fails_with(tmp_path, capsys, words, *extra):
    code, _ = generate(tmp_path, *extra)
    assert code == 1
    error = capsys.readouterr().err
    assert re.search(words, error), f"the generator fails with another message: {error}"


def edited(tmp_path, source, old, new, name=None):
    text = Path(source).read_text()
    assert old in text, f"{old!r} is not in {Path(source).name}"
    path = tmp_path / (name or Path(source).name)
    path.write_text(text.replace(old, new, 1))
    return path


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


# The chain's figures and the known errors

@pytest.mark.parametrize("old, new, words", [
    ('figure = "delay"', 'figure = "slew"', "figure 'slew'"),
    ('edge = "rise"', 'edge = "up"', "edge 'up'"),
    ('cell = "mt_inv_1"', 'cell = "mt_inv_x"', "'mt_inv_x', which is not in the cell list"),
    ("tolerance = 0.05", "tolerance = 5", "is not a fraction"),
    ("tolerance = 0.05", 'tolerance = "0.05"', "is not a fraction"),
    ("tolerance = 0.05", "", "tolerance None"),
    ("[[miss]]", "[[miss]", "cannot read"),
    ('edge = "rise"\n', 'edge = "rise"\nnote = "x"\n', "must give cell, figure and edge"),
    ('edge = "rise"\n', 'edge = "rise"\n[chain]\n', "unknown keys chain"),
])
def test_a_garbled_list_of_known_errors_fails(tmp_path, capsys, old, new, words):
    path = edited(tmp_path, sheets.KNOWN_ERRORS, old, new)
    fails_with(tmp_path, capsys, words, "--known-errors", str(path))


def test_a_miss_listed_twice_fails(tmp_path, capsys):
    text = sheets.KNOWN_ERRORS.read_text()
    entry = text[text.index("[[miss]]"):].split("\n\n")[0]
    path = tmp_path / "known_errors.toml"
    path.write_text(text + "\n" + entry + "\n")
    fails_with(tmp_path, capsys, "listed twice", "--known-errors", str(path))


def test_a_missing_list_of_known_errors_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, "no list of known errors", "--known-errors", str(tmp_path / "none.toml"))


def test_an_empty_list_fails_on_the_first_figure_past_the_tolerance(tmp_path, capsys):
    path = tmp_path / "known_errors.toml"
    path.write_text("tolerance = 0.05\n")
    fails_with(tmp_path, capsys, r"rise delay of mt_inv_1 at typ_3p30V_25C is 214\.8 ps against the chain's 229\.1 ps \(-6\.3 %\), "
               "past 5 %, and .*known_errors.toml does not list it", "--known-errors", str(path))


def test_a_wide_tolerance_leaves_no_error_on_any_sheet(tmp_path):
    path = tmp_path / "known_errors.toml"
    path.write_text("tolerance = 0.5\n")
    code, out = generate(tmp_path, "--known-errors", str(path))
    assert code == 0
    text = section((out / "mt_inv_1.md").read_text(), "FO4 against a simulated chain")
    assert "| Y rise delay | 214.8 | 229.1 | -6.3 % | within |" in text
    assert "Every figure lies within the 50 % that tests/test_datasheet.py allows." in text
    assert not any("past, a known error" in path.read_text() for path in out.glob("*.md"))


@pytest.mark.parametrize("old, new, words", [
    ('cell = "mt_inv_1"', 'cell = "mt_tiehi"', "'mt_tiehi', which is no inverter or buffer"),
    ('cell = "mt_inv_2"', 'cell = "mt_inv_1"', "mt_inv_1 has two stages"),
    ("delay_rise_ps = 229.1", 'delay_rise_ps = "229.1"', "delay_rise_ps '229.1', which is no time"),
    ("delay_rise_ps = 229.1", "delay_rise_ps = -229.1", "delay_rise_ps -229.1, which is no time"),
    ("delay_rise_ps = 229.1", "delay_rise = 229.1", "a \\[\\[stage\\]\\] must give cell, delay_fall_ps"),
    ('commit = "2073abc"', 'commit = "latest"', "is no commit hash"),
    ('corner = "typ_3p30V_25C"', 'corner = "nokit_tt"', "the corner 'nokit_tt'"),
    ('run = "python3 char/fo4.py --cell CELL"', 'run = "by hand"', "run must be the char/fo4.py command"),
    ('run = "python3 char/fo4.py --cell CELL"\n', "", "must give run, commit, corner and \\[\\[stage\\]\\] tables"),
    ("[[stage]]", "[[stage]", "cannot read"),
])
def test_a_garbled_chain_file_fails(tmp_path, capsys, old, new, words):
    path = edited(tmp_path, sheets.CHAIN, old, new)
    fails_with(tmp_path, capsys, words, "--chain", str(path))


def test_a_chain_file_without_a_cell_fails(tmp_path, capsys):
    text = sheets.CHAIN.read_text()
    start = text.index('[[stage]]\ncell = "mt_buf_8"')
    path = tmp_path / "chain.toml"
    path.write_text(text[:start] + text[text.index("[[stage]]", start + 1):])
    fails_with(tmp_path, capsys, "has no stage of mt_buf_8; run python3 char/fo4.py --cell mt_buf_8", "--chain", str(path))


def test_a_missing_chain_file_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, "no chain figures", "--chain", str(tmp_path / "none.toml"))


def test_a_known_error_of_a_cell_without_a_chain_fails(tmp_path, capsys):
    path = tmp_path / "known_errors.toml"
    path.write_text(sheets.KNOWN_ERRORS.read_text() + '\n[[miss]]\ncell = "mt_tiehi"\nfigure = "delay"\nedge = "rise"\n')
    fails_with(tmp_path, capsys, "lists a known error of mt_tiehi, of which .*chain.toml has no stage", "--known-errors", str(path))


# Specification rows

def spec_config(tmp_path, old, new):
    return edited(tmp_path, ROOT / "signoff" / "mt.toml", old, new)


@pytest.mark.parametrize("old, new, words", [
    ('name = "tiehi_level"', 'name = "tiehigh_level"', "names no tie cell mt_tiehigh"),
    ('name = "tielo_level"', 'name = "lo_level"', "names no tie cell mt_lo"),
    ('name = "clkbuf_8_skew"', 'name = "clkbuf_skew"', "names no logic cell mt_clkbuf"),
    ('name = "clkbuf_4_skew"', 'name = "inv_4_level"', "names no tie cell mt_inv_4"),
    ('figure = "tie.tiehi_offset_pct"', 'figure = "ties.tiehi_offset_pct"', "from no \\[\\[bench\\]\\]"),
    ("max = 10\nunit = \"% of VDD\"", "max = \"10\"\nunit = \"% of VDD\"", "needs one number, max or min"),
    ("max = 10\nunit = \"% of VDD\"", "max = 10\nmin = 0\nunit = \"% of VDD\"", "needs one number, max or min"),
    ('about = "HI below VDD', 'note = "HI below VDD', "needs an about text"),
    ('corners = ["typ_3p30V_25C"]\nreason = "the clock buffers', 'corners = ["nokit_tt"]\nreason = "the clock buffers',
     "names corners \\['nokit_tt'\\]"),
    ('[[spec]]\nname = "clkbuf_4_skew"', '[[specs]]\nname = "clkbuf_4_skew"', "no spec row clkbuf_4_skew for mt_clkbuf_4"),
    ("[[bench]]\nname = \"tie\"", "[[bench]\nname = \"tie\"", "cannot read"),
])
def test_a_garbled_specification_fails(tmp_path, capsys, old, new, words):
    fails_with(tmp_path, capsys, words, "--config", str(spec_config(tmp_path, old, new)))


def test_a_missing_configuration_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, "no signoff configuration", "--config", str(tmp_path / "none.toml"))


def test_an_included_spec_row_is_read(tmp_path):
    # A row in an included file counts like one of the configuration's own
    text = (ROOT / "signoff" / "mt.toml").read_text()
    row = text[text.index('[[spec]]\nname = "tiehi_level"'):text.index('[[spec]]\nname = "tielo_level"')]
    (tmp_path / "part.toml").write_text(row.replace("max = 10", "max = 7"))
    main = tmp_path / "mt.toml"
    main.write_text(text.replace(row, "").replace('include = "signoff/mt.limits.toml"',
                                                  f'include = ["signoff/mt.limits.toml", "{tmp_path / "part.toml"}"]'))
    code, out = generate(tmp_path, "--config", str(main))
    assert code == 0
    assert "| tiehi_level | HI below VDD with eight mt_inv_8 inputs and 100 kohm to VSS on it | at most 7 % of VDD | every corner |" \
        in (out / "mt_tiehi.md").read_text()


def test_the_tie_sheet_states_the_tested_load_and_limit(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    text = section((out / "mt_tielo.md").read_text(), "Tested load")
    assert ("| tielo_level | LO above VSS with eight mt_inv_8 inputs and 100 kohm to VDD on it | at most 10 % of VDD | every corner "
            "| benches/tie_load.sp |") in text


# Clock balance

def test_balance_by_hand():
    # 200 ps and 300 ps: |200 - 300| / 250 = 40 %, whichever edge is the slower
    for rise, fall in ((0.2, 0.3), (0.3, 0.2)):
        points = {"rise": figures.Point(0.01, 0.05, rise, 0.05), "fall": figures.Point(0.01, 0.05, fall, 0.05)}
        assert figures.balance(points) == pytest.approx(40.0)


def test_the_clock_buffer_sheet_states_its_balance_and_limit(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    text = section((out / "mt_clkbuf_8.md").read_text(), "Clock balance")
    points = figures.cell_fo4(liberty.read(TYPICAL).one("cell", "mt_clkbuf_8"), TYPICAL)[("A", "X")]
    rise, fall = points["rise"].delay * 1000, points["fall"].delay * 1000
    assert f"| typ_3p30V_25C | {rise:.1f} | {fall:.1f} | {200 * abs(rise - fall) / (rise + fall):.2f} |" in text
    assert "| clkbuf_8_skew | \\|rise - fall\\| / mean delay of mt_clkbuf_8" in text
    assert "| at most 10 % | typ_3p30V_25C | benches/clkbuf_fo4.sp |" in text
    assert "for a balanced buffer a rise and a fall swapped in the tables would move it by nothing" in text
    assert "Clock balance" not in (out / "mt_buf_8.md").read_text()


# Tap pitch

def tap_script(tmp_path, distance):
    path = tmp_path / "tapcell.tcl"
    path.write_text(f"tapcell -distance {distance} -tapcell_master mt_tap -endcap_master mt_tap\n")
    return path


def rules_file(tmp_path, **values):
    data = json.loads(RULES.read_text())
    data["drc_rules"].update(values)
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    return path


def test_the_tap_sheet_states_the_pitch_against_the_rules(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    text = section((out / "mt_tap.md").read_text(), "Tap pitch")
    assert "every 19.2 um" in text and "tapped every 38.4 um" in text
    # doc/tap_qa.md: sqrt(18.99^2 + 0.33^2) and sqrt(18.99^2 + 1.14^2) at a pitch of 38.4 um
    assert "| NMOS | ptap1 | 18.993 | LU.b | 20 |" in text
    assert "| PMOS | ntap1 | 19.024 | LU.a | 20 |" in text


@pytest.mark.parametrize("distance, words", [
    (20.16, None),  # a pitch of 40.32 um leaves 19.983 um
    (20.19, "leaves PMOS diffusion 20.012 um from its ntap1, past LU.a"),  # 40.38 um: the PMOS passes 20 um first
    (20.4, "leaves NMOS diffusion 20.193 um from its ptap1, past LU.b"),
])
def test_a_tap_pitch_past_the_rules_fails(tmp_path, capsys, distance, words):
    if words is None:
        assert generate(tmp_path, "--tapcell", str(tap_script(tmp_path, distance)))[0] == 0
    else:
        fails_with(tmp_path, capsys, words, "--tapcell", str(tap_script(tmp_path, distance)))


@pytest.mark.parametrize("rules, words", [
    ({"LU_b": 19.0}, None),
    ({"LU_b": 18.99}, "NMOS diffusion 18.993 um from its ptap1, past LU.b \\(18.99 um\\)"),
    ({"LU_a": 19.03}, None),
    ({"LU_a": 19.02}, "PMOS diffusion 19.024 um from its ntap1, past LU.a \\(19.02 um\\)"),
])
def test_each_rule_is_judged_on_its_own_well(tmp_path, capsys, rules, words):
    path = rules_file(tmp_path, **rules)
    if words is None:
        assert generate(tmp_path, "--kit-rules", str(path))[0] == 0
    else:
        fails_with(tmp_path, capsys, words, "--kit-rules", str(path))


@pytest.mark.parametrize("text, words", [
    ("tapcell -tapcell_master mt_tap\n", "gives -distance 0 times"),
    ("tapcell -distance 19.2\ntapcell -distance 19.2\n", "gives -distance 2 times"),
    ("tapcell -distance 19.2um -tapcell_master mt_tap\n", "'19.2um', which is no number"),
    ("tapcell -distance 0 -tapcell_master mt_tap\n", "gives -distance 0$"),
])
def test_a_garbled_tap_script_fails(tmp_path, capsys, text, words):
    path = tmp_path / "tapcell.tcl"
    path.write_text(text)
    code, _ = generate(tmp_path, "--tapcell", str(path))
    assert code == 1
    assert re.search(words, capsys.readouterr().err.strip())


def test_a_missing_tap_script_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, "no tapcell script", "--tapcell", str(tmp_path / "none.tcl"))


@pytest.mark.parametrize("text", ["{", '{"drc_rules": {"LU_a": 20.0}}', '{"drc_rules": {"LU_a": 20.0, "LU_b": "far"}}'])
def test_a_garbled_rule_table_fails(tmp_path, capsys, text):
    path = tmp_path / "rules.json"
    path.write_text(text)
    fails_with(tmp_path, capsys, "gives no drc_rules with LU_a and LU_b as numbers", "--kit-rules", str(path))


def test_a_missing_rule_table_fails(tmp_path, capsys):
    fails_with(tmp_path, capsys, "no rule table", "--kit-rules", str(tmp_path / "none.json"))


# Energy and max_transition from the Liberty

def planes_library(tmp_path, rise_power, fall_power):
    """One buffer whose tables are planes in slew and load, so that interpolation is exact. Planes are (base, per ns, per pF)."""
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01, 0.1)
    planes = {"cell_rise": (0.02, 0.3, 3.0), "cell_fall": (0.03, 0.2, 2.0), "rise_transition": (0.02, 0.5, 4.0),
              "fall_transition": (0.01, 0.25, 2.0), "rise_power": rise_power, "fall_power": fall_power}

    def group(kind):
        base, per_slew, per_load = planes[kind]
        rows = ", ".join('"' + ", ".join(f"{base + per_slew * slew + per_load * load:.12g}" for load in loads) + '"' for slew in slews)
        return [f"{kind} (t) {{", f'index_1 ("{", ".join(map(str, slews))}");', f'index_2 ("{", ".join(map(str, loads))}");',
                f"values ({rows});", "}"]

    lines = ["/* Generated by hand */", "library (flat) {", 'time_unit : "1ns";', 'voltage_unit : "1V";', "capacitive_load_unit (1, pf);",
             'leakage_power_unit : "1pW";', "cell (flat_1) {", "area : 1;", "pin (A) { direction : input; capacitance : 0.01; }",
             "pin (X) { direction : output;", 'timing () { related_pin : "A";', "timing_sense : positive_unate;"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        lines += group(kind)
    lines += ["}", 'internal_power () { related_pin : "A";', *group("rise_power"), *group("fall_power"), "}", "}", "}", "}"]
    path = tmp_path / "flat.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_switching_energy_by_hand(tmp_path):
    # Load 0.04 pF. The rise transition settles at 0.02 + 0.5 t + 0.16, so t = 0.36 ns, and the fall at
    # 0.01 + 0.25 t + 0.08, so t = 0.12 ns. rise_power 0.001 + 0.002 x 0.36 + 0.05 x 0.04 = 0.00372 pJ and
    # fall_power 0.003 + 0.001 x 0.12 + 0.02 x 0.04 = 0.00392 pJ. At 3.3 V, half C V2 = 0.5 x 0.04 x 10.89 = 0.2178 pJ.
    path = planes_library(tmp_path, rise_power=(0.001, 0.002, 0.05), fall_power=(0.003, 0.001, 0.02))
    points = figures.cell_fo4(liberty.read(path).one("cell", "flat_1"), path, energy=True)[("A", "X")]
    assert points["rise"].slew == pytest.approx(0.36, abs=1e-5) and points["fall"].slew == pytest.approx(0.12, abs=1e-5)
    assert points["rise"].energy == pytest.approx(0.00372, abs=1e-8)
    assert points["fall"].energy == pytest.approx(0.00392, abs=1e-8)
    assert figures.switching_energy(points["rise"], 3.3) == pytest.approx(0.22152, abs=1e-8)
    assert figures.switching_energy(points["fall"], 3.3) == pytest.approx(0.22172, abs=1e-8)


def test_the_energy_table_of_mt_inv_1(tmp_path):
    code, out = generate(tmp_path)
    assert code == 0
    points = figures.cell_fo4(liberty.read(TYPICAL).one("cell", "mt_inv_1"), TYPICAL, energy=True)[("A", "Y")]
    text = section((out / "mt_inv_1.md").read_text(), "Switching energy")
    for edge in readers.EDGES:
        point = points[edge]
        half = 1000 * point.load * 3.3 ** 2 / 2
        assert (f"| typ_3p30V_25C | Y {edge} | 3.3 | {1000 * point.load:.2f} | {1000 * point.energy:.1f} | {half:.1f} "
                f"| {1000 * point.energy + half:.1f} |") in text
    assert "plus half of C V², with C the FO4 load" in text and "| half C V² (fJ) |" in text
    assert "Switching energy" not in (out / "mt_tiehi.md").read_text()


# Leakage at a cold corner

COLD = "Each corner's leakage is simulated at its own temperature, and fast_3p60V_m40C is at -40 C against 25 C at typ_3p30V_25C."
WARMER = "so its higher VDD (3.6 V against 3.3 V) and faster devices outweigh the cold"


def test_the_cold_corner_is_named_with_where_it_leaks_less(tmp_path):
    # mt_inv_1 at the fast corner: 0.0145 pW when !A against 0.0695 pW, but 3.41 pW when A against 0.553 pW
    code, out = generate(tmp_path)
    assert code == 0
    text = (out / "mt_inv_1.md").read_text()
    assert (f"{COLD} The cold is why its leakage is lower than typ_3p30V_25C's when !A. When A and in the mean it leaks more "
            f"than typ_3p30V_25C all the same, {WARMER} there.") in text
    assert f"{COLD} It leaks more than typ_3p30V_25C in every state, {WARMER}." in (out / "mt_buf_2.md").read_text()
    assert f"{COLD}\n" in (out / "mt_tiehi.md").read_text()


@pytest.mark.parametrize("old, new, words", [
    ("    temperature : -40;", "    temperature : 25;", None),  # no corner colder than the typical one
    ("    temperature : -40;", "    temperature : 24.9;", "fast_3p60V_m40C is at 24.9 C against 25 C"),
])
def test_only_a_corner_colder_than_the_typical_one_gets_the_line(tmp_path, old, new, words):
    fast = ROOT / "lib" / "mt_fast_3p60V_m40C.lib"
    path = edited(tmp_path, fast, old, new)
    code, out = generate(tmp_path, "--lib", str(TYPICAL), str(path))
    assert code == 0
    text = (out / "mt_inv_1.md").read_text()
    if words is None:
        assert "its own temperature" not in text
    else:
        assert words in text


@pytest.mark.parametrize("cold, words", [
    ((1.0, 2.0), "The cold is why its leakage is lower than typ's in every state."),
    ((3.0, 4.0), "It leaks more than typ in every state, so its higher VDD (3.6 V against 3.3 V) and faster devices outweigh the cold."),
    ((1.0, 4.0), "The cold is why its leakage is lower than typ's when !A. When A it leaks more than typ all the same,"),
    ((3.0, 2.0), "The cold is why its leakage is lower than typ's when A. When !A it leaks more than typ all the same,"),
    ((2.0, 3.0), "against 25 C at typ."),
])
def test_the_cold_corner_by_hand(cold, words):
    corners = [readers.Corner("typ", None, None, "", 3.3, 25), readers.Corner("cold", None, None, "", 3.6, -40)]
    states = {"!A": {"typ": 2.0, "cold": cold[0]}, "A": {"typ": 3.0, "cold": cold[1]}}
    (line, blank) = sheets.cold_lines(states, corners, "typ")
    assert line.startswith("Each corner's leakage is simulated at its own temperature, and cold is at -40 C against 25 C at typ.")
    assert words in line and blank == ""
    if cold == (2.0, 3.0):
        assert line.endswith("at typ.")


def test_a_liberty_without_a_temperature_fails(tmp_path, capsys):
    path = edited(tmp_path, TYPICAL, "    temperature : 25;\n", "")
    fails_with(tmp_path, capsys, "operating_conditions typ_3p30V_25C has no number temperature", "--lib", str(path), str(SLOW))


def mt_inv_1_block(text):
    start = text.index("cell (mt_inv_1)")
    return start, text.index("cell (mt_inv_2)")


def edited_in_mt_inv_1(tmp_path, old, new):
    text = TYPICAL.read_text()
    start, end = mt_inv_1_block(text)
    block = text[start:end]
    assert old in block, f"{old!r} is not in mt_inv_1"
    path = tmp_path / TYPICAL.name
    path.write_text(text[:start] + block.replace(old, new, 1) + text[end:])
    return path


@pytest.mark.parametrize("old, new, words", [
    ("internal_power ()", "internal_energy ()", "0 internal_power groups, not one"),
    ('"0.0137396, ', '"', "cell mt_inv_1, arc A to Y: .*48 values for 7 by 7"),
    ('"0.0137396', '"0.01x', "values is not a list of numbers"),
    ("fall_power (energy_7x7)", "fall_energy (energy_7x7)", "has 0 fall_power groups"),
])
def test_a_garbled_energy_table_fails(tmp_path, capsys, old, new, words):
    fails_with(tmp_path, capsys, words, "--lib", str(edited_in_mt_inv_1(tmp_path, old, new)), str(SLOW))


@pytest.mark.parametrize("old, new, words", [
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage_unit '1mV'"),
    ("    voltage : 3.3;\n", "", "operating_conditions typ_3p30V_25C has no number voltage"),
    ("operating_conditions (typ_3p30V_25C)", "operating_conditions (typ_other)", "0 operating_conditions typ_3p30V_25C"),
])
def test_a_liberty_without_its_supply_fails(tmp_path, capsys, old, new, words):
    path = tmp_path / TYPICAL.name
    text = TYPICAL.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    fails_with(tmp_path, capsys, words, "--lib", str(path), str(SLOW))


def test_max_transition_falls_back_to_the_library_default(tmp_path):
    path = edited_in_mt_inv_1(tmp_path, "      max_transition : 1.6;\n", "")
    code, out = generate(tmp_path, "--lib", str(path), str(SLOW))
    assert code == 0
    text = (out / "mt_inv_1.md").read_text()
    assert "| A | 1600 | 1600 | library default_max_transition, pin A |" in text
    assert "| Y | 1600 | 1600 | library default_max_transition |" in text
    assert "| A | 1600 | 1600 | pin A |" in (out / "mt_inv_2.md").read_text()
    assert "max_transition at typ_3p30V_25C (ps)" in text


def test_no_max_transition_at_all_fails(tmp_path, capsys):
    path = tmp_path / TYPICAL.name
    path.write_text(TYPICAL.read_text().replace("  default_max_transition : 1.6;\n", "", 1))
    fails_with(tmp_path, capsys, "pin Y has no max_transition and the library no default_max_transition", "--lib", str(path), str(SLOW))


def test_a_garbled_max_transition_fails(tmp_path, capsys):
    path = edited_in_mt_inv_1(tmp_path, "max_transition : 1.6;", "max_transition : fast;")
    fails_with(tmp_path, capsys, "pin A has no number max_transition", "--lib", str(path), str(SLOW))


# The layout picture

@pytest.fixture(scope="module")
def styles():
    return picture.layer_styles()


def test_the_picture_is_small_and_the_same_on_every_run(tmp_path, styles):
    gds = ROOT / "build" / "gds" / "mt_inv_1.gds"
    first, second = tmp_path / "one.png", tmp_path / "two.png"
    picture.layout_picture(gds, "mt_inv_1", styles, first)
    picture.layout_picture(gds, "mt_inv_1", styles, second)
    data = first.read_bytes()
    assert data == second.read_bytes()
    assert len(data) < 30_000
    assert not re.search(rb"tEXt|iTXt|zTXt|tIME", data), "the PNG carries metadata"


def test_the_committed_picture_is_a_fresh_one(tmp_path, styles):
    picture.layout_picture(ROOT / "build" / "gds" / "mt_tap.gds", "mt_tap", styles, tmp_path / "mt_tap.png")
    assert (tmp_path / "mt_tap.png").read_bytes() == (ROOT / "doc" / "cells" / "mt_tap_layout.png").read_bytes(), \
        "doc/cells/mt_tap_layout.png differs from a fresh picture; run make datasheets"


def test_the_legend_names_every_layer_drawn_and_the_labels_are_the_pins(styles):
    drawn, labels, _ = picture.layout_shapes(ROOT / "build" / "gds" / "mt_inv_1.gds", "mt_inv_1", styles)
    assert [picture.legend_name(item) for item in drawn] == [
        "ThickGateOx (44/0)", "prBoundary.boundary (189/4)", "NWell (31/0)", "pSD (14/0)", "Activ (1/0)", "Metal1 (8/0)",
        "Metal1.pin (8/2)", "GatPoly (5/0)", "Cont (6/0)"]
    assert sorted(text for text, _, _ in labels) == ["A", "VDD", "VSS", "Y"]
    assert styles[(1, 0)].fill == "#00ff00"


def drawn_and_legend(figure):
    """({layer: set of patch properties drawn}, {layer: legend swatch properties}) of a layout figure."""
    def properties(patch):
        return (tuple(patch.get_facecolor()), tuple(patch.get_edgecolor()), patch.get_hatch(), patch.get_linewidth())

    axes, = figure.axes
    drawn = {}
    for patch in axes.patches:
        drawn.setdefault(patch.get_gid(), set()).add(properties(patch))
    legend, = figure.legends
    return drawn, {text.get_text(): properties(handle) for text, handle in zip(legend.get_texts(), legend.legend_handles)}


def test_the_legend_shows_each_layer_as_it_is_drawn(styles):
    from matplotlib import colors, pyplot

    figure = picture.layout_figure(ROOT / "build" / "gds" / "mt_inv_1.gds", "mt_inv_1", styles)
    drawn, legend = drawn_and_legend(figure)
    axes, = figure.axes
    ground = colors.to_rgba(axes.get_facecolor())
    frame = colors.to_rgba(figure.legends[0].get_frame().get_facecolor())
    pyplot.close(figure)
    assert sorted(drawn) == sorted(legend)
    for name, swatch in legend.items():
        assert drawn[name] == {swatch}, name
    assert frame == ground, "the legend's swatches stand on another ground than the cell's shapes"
    # ThickGateOx is the kit's #ffffcc, filled lightly on both
    assert legend["ThickGateOx (44/0)"][:2] == (colors.to_rgba("#ffffcc", picture.WIDE_ALPHA), colors.to_rgba("#ffffcc"))


def test_a_recoloured_layer_changes_shapes_and_legend_together(tmp_path):
    from matplotlib import colors, pyplot

    text = kit.path(tech.LAYER_PROPERTIES).read_text()
    at = text.index("<name>ThickGateOx.drawing</name>")
    start = text.rindex("<properties>", 0, at)
    block = text[start:at].replace("#ffffcc", "#ff0000")
    assert block.count("#ff0000") == 2
    path = tmp_path / "kit.lyp"
    path.write_text(text[:start] + block + text[at:])
    figure = picture.layout_figure(ROOT / "build" / "gds" / "mt_inv_1.gds", "mt_inv_1", picture.layer_styles(path))
    drawn, legend = drawn_and_legend(figure)
    pyplot.close(figure)
    red = (colors.to_rgba("#ff0000", picture.WIDE_ALPHA), colors.to_rgba("#ff0000"))
    assert legend["ThickGateOx (44/0)"][:2] == red
    assert {properties[:2] for properties in drawn["ThickGateOx (44/0)"]} == {red}


def test_a_layer_the_kit_does_not_name_fails(tmp_path, styles):
    fewer = {key: style for key, style in styles.items() if key != (1, 0)}
    with pytest.raises(readers.SheetError, match="draws on 1/0, which the kit's layer properties do not name"):
        picture.layout_picture(ROOT / "build" / "gds" / "mt_inv_1.gds", "mt_inv_1", fewer, tmp_path / "x.png")


@pytest.mark.parametrize("text, words", [
    ("<layer-properties><properties>", "cannot read"),
    ("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>",
     "gives no layer with a name and colours"),
])
def test_garbled_layer_properties_fail(tmp_path, text, words):
    path = tmp_path / "kit.lyp"
    path.write_text(text)
    with pytest.raises(readers.SheetError, match=words):
        picture.layer_styles(path)


def test_missing_layer_properties_fail(tmp_path, capsys):
    code = sheets.main(["--out", str(tmp_path / "cells"), "--kit-layers", str(tmp_path / "none.lyp")])
    assert code == 1
    assert "no layer properties" in capsys.readouterr().err


def test_a_missing_layout_fails(tmp_path, styles):
    with pytest.raises(readers.SheetError, match="no layout .*none.gds; make gds draws it"):
        picture.layout_picture(tmp_path / "none.gds", "mt_inv_1", styles, tmp_path / "x.png")


def test_a_commented_distance_is_not_read(tmp_path):
    path = tmp_path / "tapcell.tcl"
    path.write_text("# was tapcell -distance 40\ntapcell -distance 19.2 -tapcell_master mt_tap\n")
    code, out = generate(tmp_path, "--tapcell", str(path))
    assert code == 0
    assert "tapped every 38.4 um" in (out / "mt_tap.md").read_text()
