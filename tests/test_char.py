"""Characteriser parts that need no ngspice: readers, measurements, pickers and writers."""

import dataclasses
import json
import re
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT))

from char import cells, characterise, liberty, logic, measure, spice  # noqa: E402
from mt import cells as cell_list  # noqa: E402
from views import make_verilog as verilog  # noqa: E402
from char.spice import CharError  # noqa: E402


# Waveform files and logs

def test_waves_reads_a_single_scale_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0 3.3\n 1e-12 0.5 3.2\n 2e-12 1 3.1\n")
    times, (first, second) = spice.waves(path, 2)
    assert list(times) == [0, 1e-12, 2e-12]
    assert list(first) == [0, 0.5, 1] and list(second) == [3.3, 3.2, 3.1]


@pytest.mark.parametrize("name, words", [
    ("wave_empty.txt", "numbers, not rows"),
    ("wave_garbled.txt", "something other than numbers"),
    ("wave_cut.txt", "not rows of 3"),
    ("wave_backwards.txt", "time does not rise"),
    ("wave_absent.txt", "wrote no"),
])
def test_bad_waves_fail(name, words):
    with pytest.raises(CharError, match=words):
        spice.waves(CASES / name, 2)


def test_printed_reads_a_recorded_log():
    values = spice.printed((CASES / "leakage.txt").read_text(), ["leak0", "out0", "leak1", "out1"])
    assert values["leak0"] == pytest.approx(6.9524399259e-14)
    assert values["out1"] == pytest.approx(3.7178213124e-10)


@pytest.mark.parametrize("name, words", [("leakage_garbled.txt", "no number"), ("leakage_cut.txt", "0 times")])
def test_printed_fails_on_a_bad_log(name, words):
    with pytest.raises(CharError, match=words):
        spice.printed((CASES / name).read_text(), ["leak0", "leak1"])


def test_printed_fails_on_a_value_given_twice():
    with pytest.raises(CharError, match="2 times"):
        spice.printed("leak0 = 1e-12\nleak0 = 2e-12\n", ["leak0"])


def test_printed_fails_on_an_empty_log():
    with pytest.raises(CharError, match="0 times"):
        spice.printed("", ["leak0"])


# Netlists

def test_a_missing_netlist_fails():
    with pytest.raises(CharError, match=r"build/extracted/mt_absent\.spice is missing \(run: signoff extract"):
        spice.netlist_path("mt_absent")
    with pytest.raises(CharError, match=r"cells/mt_absent\.cdl is missing"):
        spice.netlist_path("mt_absent", schematic=True)


def test_a_missing_netlist_stops_a_bench(tmp_path):
    table = cells.read()
    cell = cells.Cell("mt_absent", {"Y": "!A"}, loads=table.loads)
    with pytest.raises(CharError, match="is missing"):
        characterise.Bench(cell, spice.corners()[0], table, build=tmp_path)


def test_a_port_that_the_netlist_lacks_stops_a_bench(tmp_path):
    table = cells.read()
    cell = cells.Cell("mt_inv_1", {"Z": "!A"}, loads=table.loads)
    with pytest.raises(CharError, match="has no port Z"):
        characterise.Bench(cell, spice.corners()[0], table, schematic=True, build=tmp_path)


@pytest.fixture
def cases_as_netlists(monkeypatch):
    monkeypatch.setattr(spice, "netlist_path", lambda name, schematic=False: CASES / f"{name}.cdl")


@pytest.mark.parametrize("name, functions, words", [
    ("mt_two_inputs", {"Y": "!(A & B)"}, r"mt_two_inputs has inputs \(A B\) and outputs \(Y\); only cells with one output"),
    ("mt_two_outputs", {"Y": "!A", "Z": "A"}, r"mt_two_outputs has inputs \(A\) and outputs \(Y Z\); only cells with one output"),
])
def test_a_cell_with_two_inputs_or_two_outputs_stops_a_bench(tmp_path, cases_as_netlists, name, functions, words):
    table = cells.read()
    with pytest.raises(CharError, match=words):
        characterise.Bench(cells.Cell(name, functions, loads=table.loads), spice.corners()[0], table, build=tmp_path)


@pytest.mark.parametrize("function", ["A & !A", "A | !A"])
def test_a_function_that_ignores_the_input_stops_a_bench(tmp_path, function):
    table = cells.read()
    cell = cells.Cell("mt_inv_1", {"Y": function}, loads=table.loads)
    with pytest.raises(CharError, match=rf"mt_inv_1: Y = {re.escape(function)} does not follow the input A"):
        characterise.Bench(cell, spice.corners()[0], table, schematic=True, build=tmp_path)


def test_ports_need_the_subcircuit():
    with pytest.raises(CharError, match="no .subckt mt_tap"):
        spice.ports(ROOT / "cells" / "mt_inv_1.cdl", "mt_tap")
    assert spice.ports(ROOT / "cells" / "mt_inv_1.cdl", "mt_inv_1") == ["A", "Y", "VDD", "VSS"]


def test_a_schematic_gets_kit_devices_as_subcircuits(tmp_path):
    source = ROOT / "cells" / "mt_inv_1.cdl"
    copy = spice.prepared(source, tmp_path)
    assert copy != source
    devices = [line for line in copy.read_text().split("\n") if "sg13_hv_" in line]
    assert devices and all(line.startswith("XMN") or line.startswith("XMP") for line in devices)


def test_a_netlist_with_x_lines_is_used_as_it_is(tmp_path):
    path = tmp_path / "mt_x.spice"
    path.write_text(".subckt mt_x A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u\nCw0 A Y 1e-16\n.ends mt_x\n")
    assert spice.prepared(path, tmp_path / "elsewhere") == path


# Corners and the cell table

def test_corners_are_the_locked_ones_then_the_configuration_own():
    import tomllib

    locked = tomllib.loads((ROOT / "signoff" / "mt.limits.toml").read_text())["corner"]
    found = spice.corners()
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found[:len(locked)]] == \
        [(entry["name"], entry["process"], entry["vdd"], entry["temp"]) for entry in locked]
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found[len(locked):]] == \
        [("fast_3p60V_m40C", "ff", 3.6, -40)]


def test_every_corner_has_its_liberty_in_the_configuration():
    import tomllib

    given = {entry["name"]: entry.get("lib") for entry in tomllib.loads((ROOT / "signoff" / "mt.toml").read_text())["corner"]}
    assert given == {corner.name: [f"lib/mt_{corner.name}.lib"] for corner in spice.corners()}


def test_a_corner_of_an_included_file_takes_its_liberty_here():
    found = spice.corners(CASES / "config_three.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found] == \
        [("typ", "tt", 3.3, 25), ("slow", "ss", 3.0, 125), ("fast", "ff", 3.6, -40)]


def test_a_value_repeated_unchanged_is_allowed():
    assert [corner.vdd for corner in spice.corners(CASES / "config_repeats_vdd.toml")] == [3.3, 3.0]


@pytest.mark.parametrize("name, words", [
    ("config_sets_process.toml", "corner slow sets process again, to another value"),
    ("config_adds_res.toml", "corner slow is named earlier, so it can only be given extra_lib, lib, rcx here, not res"),
    ("config_fast_no_process.toml", "corner fast lacks process"),
    ("config_includes_nothing.toml", "config_absent.limits.toml is missing"),
    ("config_includes_itself.toml", "config_includes_itself.toml includes itself"),
    ("config_unnamed.toml", r"a \[\[corner\]\] has no name"),
])
def test_bad_configurations_fail(name, words):
    with pytest.raises(CharError, match=words):
        spice.corners(CASES / name)


@pytest.mark.parametrize("name, words", [
    ("limits_garbled.toml", "not TOML"),
    ("limits_no_vdd.toml", "lacks vdd"),
    ("limits_bad_process.toml", "process 'nokit'"),
    ("limits_no_corner.toml", r"no \[\[corner\]\]"),
    ("limits_absent.toml", "is missing"),
])
def test_bad_limits_fail(name, words):
    with pytest.raises(CharError, match=words):
        spice.corners(CASES / name)


def test_an_unknown_corner_fails():
    with pytest.raises(CharError, match="no corner nowhere"):
        spice.pick_corners(spice.corners(), ["nowhere"])


def test_the_cell_table_reads():
    table = cells.read()
    assert table.slews == tuple(sorted(table.slews))
    assert "mt_inv_1" in table.cells and table.cells["mt_tap"].physical == "tap"


@pytest.mark.parametrize("name, words", [
    ("tables_falling_slews.toml", "slews_ns must rise"),
    ("tables_one_load.toml", "loads_ff must be a list of positive numbers"),
    ("tables_absent.toml", "cannot read"),
])
def test_bad_table_index_fails(name, words):
    with pytest.raises(CharError, match=words):
        cells.read(tables=CASES / name)


def test_a_function_that_does_not_parse_fails():
    odd = cell_list.Cell("mt_odd", "logic", ("A", "Y", "VDD", "VSS"), {"Y": "!(A &"})
    with pytest.raises(CharError, match="cannot read the function"):
        cells.read({"mt_odd": odd})


def test_a_tie_cell_is_read_as_a_cell_with_a_function():
    tie = cell_list.Cell("mt_high", "tie", ("HI", "VDD", "VSS"), {"HI": "1"})
    read = cells.read({"mt_high": tie}).cells["mt_high"]
    assert (read.functions, read.physical) == ({"HI": "1"}, "")


def test_loads_scale_with_drive():
    table = cells.read()
    assert table.cells["mt_inv_4"].loads == pytest.approx(tuple(4 * load for load in table.loads))


def test_an_unknown_cell_fails():
    with pytest.raises(CharError, match="mt_nothing is not in"):
        cells.pick(cells.read(), ["mt_nothing"])


def test_lef_size_is_read():
    assert cells.lef_size(CASES / "macro.lef", "odd") == (1.92, 4.62)


def test_lef_without_size_fails():
    with pytest.raises(CharError, match="has no SIZE"):
        cells.lef_size(CASES / "macro_no_size.lef", "odd")
    with pytest.raises(CharError, match="has no MACRO other"):
        cells.lef_size(CASES / "macro.lef", "other")


def test_a_cell_without_lef_or_gds_has_no_area():
    with pytest.raises(CharError, match="neither lef/mt_absent.lef nor build/gds/mt_absent.gds"):
        cells.area("mt_absent")


# Functions

@pytest.mark.parametrize("text, levels, value", [
    ("!A", {"A": 0}, 1), ("!A", {"A": 1}, 0), ("A", {"A": 1}, 1), ("1", {}, 1), ("0", {}, 0),
    ("A & B | C", {"A": 0, "B": 1, "C": 1}, 1), ("A & (B | C)", {"A": 0, "B": 1, "C": 1}, 0),
    ("A'", {"A": 1}, 0), ("A ^ B", {"A": 1, "B": 1}, 0), ("A*B+C", {"A": 1, "B": 0, "C": 0}, 0),
])
def test_functions_evaluate(text, levels, value):
    assert logic.evaluate(logic.parse(text), levels) == value


@pytest.mark.parametrize("text", ["", "!", "A &", "(A", "A B)", "A $ B"])
def test_garbled_functions_fail(text):
    with pytest.raises(CharError):
        logic.parse(text)


def test_a_function_naming_an_unknown_pin_fails():
    with pytest.raises(CharError, match="names B"):
        logic.evaluate(logic.parse("A & B"), {"A": 1})


def test_verilog_keeps_the_liberty_order():
    assert logic.verilog(logic.parse("!A")) == "~A"
    assert logic.verilog(logic.parse("A & B ^ C")) == "(A & (B ^ C))"
    assert logic.verilog(logic.parse("1")) == "1'b1"


# Measurements

def ramp(times, start, length, vdd, rising=True):
    share = np.clip((times - start) / length, 0, 1)
    return vdd * (share if rising else 1 - share)


def test_an_edge_gives_delay_and_slew():
    times = np.linspace(0, 2e-9, 20001)
    vin = ramp(times, 0.1e-9, 0.5e-9, 3.3)
    vout = ramp(times, 0.4e-9, 1e-9, 3.3, rising=False)
    delay, slew = measure.edge(times, vin, vout, 3.3, True, False, "a test edge")
    assert delay == pytest.approx(0.55e-9, abs=1e-15)
    assert slew == pytest.approx(0.6e-9, abs=1e-15)


def test_an_edge_that_never_comes_or_comes_twice_fails():
    times = np.linspace(0, 1e-9, 101)
    flat = np.full_like(times, 3.3)
    with pytest.raises(CharError, match="0 times"):
        measure.one_crossing(times, flat, 1.65, False, "a flat wave")
    twice = np.where((times > 0.2e-9) & (times < 0.4e-9) | (times > 0.6e-9), 0.0, 3.3)
    with pytest.raises(CharError, match="2 times"):
        measure.one_crossing(times, twice, 1.65, False, "a glitch")


def test_ramp_length():
    assert measure.ramp_length(60e-12) == pytest.approx(100e-12)


def test_charge_leaves_out_the_standing_current():
    times = np.linspace(0, 1e-9, 1001)
    standing = np.full_like(times, 1e-6)
    assert measure.charge(times, standing) == pytest.approx(0, abs=1e-24)
    pulse = standing + np.where((times >= 0.2e-9) & (times <= 0.4e-9), 1e-3, 0)
    assert measure.charge(times, pulse) == pytest.approx(0.2e-12, rel=0.01)


def test_rise_and_fall_energy_add_up_to_the_supply_less_cv2():
    vdd, load, inner = 3.3, 10e-15, 2e-15
    rise = measure.internal_energy((load + inner) * vdd + 1e-15, 1e-15, vdd, load)
    fall = measure.internal_energy(2e-15, (load + inner) * vdd + 2e-15, vdd, load)
    supplied = (load + inner) * vdd + 1e-15 + 2e-15
    assert rise + fall == pytest.approx(supplied * vdd - load * vdd ** 2)
    assert rise > 0 and fall > 0


@pytest.mark.parametrize("end, passes", [(3.3 * 0.998 + 1e-6, True), (3.3 * 0.998 - 1e-6, False)])
def test_settled_just_inside_and_just_past(end, passes):
    volts = np.array([0.0, 1.0, end])
    if passes:
        measure.settled(volts, 3.3, 3.3, "a wave")
    else:
        with pytest.raises(CharError, match="too short to settle"):
            measure.settled(volts, 3.3, 3.3, "a wave")


def test_breakpoint_index_takes_only_a_point_on_the_breakpoint():
    times = np.array([0, 1e-9, 1e-9 + 2e-15, 2e-9])
    assert measure.breakpoint_index(times, 1e-9, "a wave") == 1
    with pytest.raises(CharError, match="no time point"):
        measure.breakpoint_index(times, 1.5e-9, "a wave")


@pytest.mark.parametrize("rise, fall", [(2e-10, 1e-10), (1e-10, 2e-10)])
def test_slower_takes_the_larger_transition_either_way(rise, fall):
    assert measure.slower({"rise": (0, rise, 0), "fall": (0, fall, 0)}) == 2e-10


def test_bracket_interpolates():
    assert measure.bracket([1, 2, 3], [10, 20, 40], 30) == pytest.approx(2.5)
    assert measure.bracket([1, 2, 3], [10, 20, 40], 40) == pytest.approx(3)
    assert measure.bracket([1, 2, 3], [10, 20, 40], 10) == pytest.approx(1)


@pytest.mark.parametrize("target", [40 * (1 + 1e-9), 10 * (1 - 1e-9)])
def test_bracket_just_past_either_end_is_none(target):
    assert measure.bracket([1, 2, 3], [10, 20, 40], target) is None


def test_bracket_needs_rising_loads_and_growing_slews():
    with pytest.raises(CharError, match="rising loads"):
        measure.bracket([3, 2, 1], [10, 20, 40], 30)
    with pytest.raises(CharError, match="does not grow"):
        measure.bracket([1, 2, 3], [40, 20, 10], 30)


def test_estimate_carries_on_past_the_ends():
    assert measure.estimate([1, 2], [10, 20], 40) == pytest.approx(4)
    assert measure.estimate([2, 4], [20, 40], 10) == pytest.approx(1)
    with pytest.raises(CharError, match="even the lightest"):
        measure.estimate([2, 4], [20, 30], 5)


@pytest.mark.parametrize("values, target, index", [
    ([1, 3], 2.01, 1), ([3, 1], 2.01, 0), ([1, 3], 1.99, 0), ([3, 1], 1.99, 1), ([1, 3], 2, 0), ([3, 1], 2, 1),
])
def test_nearest_either_order_and_at_the_midpoint(values, target, index):
    assert measure.nearest(values, target) == index


def test_nearest_of_nothing_fails():
    with pytest.raises(CharError):
        measure.nearest([], 1)


# max_capacitance search, with the sweeps replaced by a formula

def points(transitions):
    return [{"rise": (0, transition, 0), "fall": (0, 0.9 * transition, 0)} for transition in transitions]


@pytest.fixture
def search(tmp_path):
    table = cells.read()
    bench = characterise.Bench(table.cells["mt_inv_1"], spice.corners()[0], table, schematic=True, build=tmp_path)
    bench.calls = []
    return bench


def sweeps_that_bracket_after(bench, misses):
    """Each sweep's transitions lie below max_transition for the first misses calls, then they bracket it."""
    target = bench.slews[-1]

    def sweep(name, slew, loads):
        bench.calls.append(name)
        share = 0.5 if len(bench.calls) <= misses else 1
        return points([share * target * load / loads[2] for load in loads])
    return sweep


@pytest.mark.parametrize("share, searched", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_max_capacitance_is_the_largest_load_while_the_last_point_is_quicker(search, share, searched):
    search.sweep = sweeps_that_bracket_after(search, 0)
    target, largest = search.slews[-1], search.loads[-1]
    row = points([target * share * load / largest for load in search.loads])
    found = search.max_capacitance(row)
    assert bool(search.calls) == searched
    if searched:
        assert search.calls == ["maxcap1"] and found == pytest.approx(largest, rel=1e-6) and found <= largest
    else:
        assert found == largest


@pytest.mark.parametrize("misses, passes", [(characterise.ROUNDS - 1, True), (characterise.ROUNDS, False)])
def test_max_capacitance_search_just_inside_and_just_past_its_rounds(search, misses, passes):
    search.sweep = sweeps_that_bracket_after(search, misses)
    row = points([search.slews[-1] * 2 * load / search.loads[-1] for load in search.loads])
    if passes:
        assert search.max_capacitance(row) > 0
        assert len(search.calls) == characterise.ROUNDS
    else:
        words = rf"mt_inv_1 at {spice.corners()[0].name}: the max_capacitance search found no load that brings the output transition to 1600 ps in 3 rounds"
        with pytest.raises(CharError, match=words):
            search.max_capacitance(row)


def test_max_capacitance_search_on_a_flat_transition_names_the_cell(search):
    search.sweep = lambda name, slew, loads: points([0.5 * search.slews[-1]] * len(loads))
    row = points([search.slews[-1] * 2 * load / search.loads[-1] for load in search.loads])
    with pytest.raises(CharError, match="mt_inv_1 at .*: the max_capacitance search stops, because the output slew does not grow"):
        search.max_capacitance(row)


# Leakage states and run figures

def test_leakage_states_read():
    values = {"leak0": 1e-13, "out0": 3.3, "leak1": 5e-13, "out1": 0.0}
    found = characterise.leakage_states(values, [[0], [1]], ["A"], [1, 0], 3.3, "a cell")
    assert found == [{"when": "!A", "watts": 1e-13}, {"when": "A", "watts": 5e-13}]


@pytest.mark.parametrize("out, passes", [(3.3 * 0.9 + 1e-6, True), (3.3 * 0.9 - 1e-6, False)])
def test_leakage_state_output_just_inside_and_just_past(out, passes):
    values = {"leak0": 1e-13, "out0": out}
    if passes:
        characterise.leakage_states(values, [[0]], ["A"], [1], 3.3, "a cell")
    else:
        with pytest.raises(CharError, match="sits at"):
            characterise.leakage_states(values, [[0]], ["A"], [1], 3.3, "a cell")


def test_leakage_of_zero_fails():
    with pytest.raises(CharError, match="not above zero"):
        characterise.leakage_states({"leak0": 0.0, "out0": 3.3}, [[0]], ["A"], [1], 3.3, "a cell")


@pytest.mark.parametrize("watts, written", [(-7e-19, 0.0), (9e-16, 0.0), (2e-15, 2e-15)])
def test_a_tie_leakage_under_the_floor_is_zero(watts, written):
    found = characterise.leakage_states({"leak0": watts, "out0": 3.3}, [[]], [], [1], 3.3, "a tie")
    assert found == [{"when": "1", "watts": written}]


@pytest.mark.parametrize("watts", [-2e-15, -1e-12])
def test_a_tie_leakage_below_minus_the_floor_fails(watts):
    with pytest.raises(CharError, match="not above zero"):
        characterise.leakage_states({"leak0": watts, "out0": 3.3}, [[]], [], [1], 3.3, "a tie")


def test_a_tie_at_the_wrong_rail_fails():
    with pytest.raises(CharError, match="sits at 0 V"):
        characterise.leakage_states({"leak0": 0.0, "out0": 0.0}, [[]], [], [1], 3.3, "a tie")


@pytest.mark.parametrize("walls", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_summary_takes_the_longest_run_in_any_order(walls):
    runs = [spice.Run(Path("."), "", wall, wall / 2) for wall in walls]
    assert characterise.summary(runs) == (3, 6.0, 3.0, 3.0)


def test_timing_writes_every_run_to_the_runs_file(tmp_path):
    reported = tmp_path / "runs" / "ngspice.tsv"
    runs = [spice.Run(tmp_path / "slew0", "", 0.5, 0.4), spice.Run(tmp_path / "leakage", "", 0.25, 0.2)]
    bench = types.SimpleNamespace(cell=types.SimpleNamespace(name="mt_inv_1"), corner=types.SimpleNamespace(name="typ"), runs=runs)
    characterise.timing([bench], tmp_path / "timing.csv", reported)
    lines = [line.split("\t") for line in reported.read_text().splitlines()]
    assert [(float(seconds), what.rsplit("/", 1)[-1]) for seconds, what in lines] == [(0.5, "slew0"), (0.25, "leakage")]
    assert "mt_inv_1,typ,2,0.75,0.60,0.50" in (tmp_path / "timing.csv").read_text()


def test_summary_of_no_run_fails():
    with pytest.raises(CharError):
        characterise.summary([])


def test_a_waveform_in_the_configuration_stops_the_characteriser(tmp_path):
    path = tmp_path / "mt.toml"
    path.write_text("[models]\nwaveform = [[0, 0], [1, 0.7], [3, 1]]\n")
    with pytest.raises(CharError, match="straight ramp"):
        characterise.straight_ramp_only(path)
    path.write_text("[library]\ncells = []\n")
    characterise.straight_ramp_only(path)


# Stored results

def result_for(cell, corner, source):
    table = cells.read()
    found = next(entry for entry in spice.corners() if entry.name == corner)
    return {"cell": cell, "corner": corner, "netlist": spice.shown(source), "digest": spice.digest(source),
            "setup": characterise.setup(table.cells[cell], found, table.slews), "leakage": [], "inputs": {}, "outputs": {}}


def test_assemble_takes_a_current_result(tmp_path):
    table = cells.read()
    corner = spice.corners()[0]
    source = spice.netlist_path("mt_inv_1", schematic=True)
    only = cells.Table(table.slews, table.loads, {"mt_inv_1": table.cells["mt_inv_1"]})
    folder = tmp_path / corner.name / "mt_inv_1"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result_for("mt_inv_1", corner.name, source)))
    found = characterise.assemble(only, corner, True, tmp_path)
    assert found[0]["cell"] == "mt_inv_1" and found[0]["area"] > 0


def test_assemble_refuses_a_missing_or_stale_result(tmp_path):
    table = cells.read()
    corner = spice.corners()[0]
    only = cells.Table(table.slews, table.loads, {"mt_inv_1": table.cells["mt_inv_1"]})
    with pytest.raises(CharError, match="has no result"):
        characterise.assemble(only, corner, True, tmp_path)
    stale = result_for("mt_inv_1", corner.name, spice.netlist_path("mt_inv_1", schematic=True)) | {"digest": "0" * 64}
    folder = tmp_path / corner.name / "mt_inv_1"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(stale))
    with pytest.raises(CharError, match="another netlist"):
        characterise.assemble(only, corner, True, tmp_path)
    (folder / "result.json").write_text("{\"cell\": ")
    with pytest.raises(CharError, match="is no result"):
        characterise.assemble(only, corner, True, tmp_path)


@pytest.mark.parametrize("change", ["characteriser", "corner", "slews"])
def test_a_result_of_another_setup_is_simulated_again(tmp_path, change):
    table = cells.read()
    corner = spice.corners()[0]
    cell = table.cells["mt_inv_1"]
    folder = tmp_path / corner.name / "mt_inv_1"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result_for("mt_inv_1", corner.name, spice.netlist_path("mt_inv_1", schematic=True))))
    assert characterise.reusable(cell, corner, table, True, tmp_path)

    if change == "characteriser":
        stored = json.loads((folder / "result.json").read_text())
        (folder / "result.json").write_text(json.dumps(stored | {"setup": "0" * 64}))
    elif change == "corner":
        corner = dataclasses.replace(corner, vdd=corner.vdd + 0.1)
    else:
        table = dataclasses.replace(table, slews=table.slews[:-1])
    assert not characterise.reusable(cell, corner, table, True, tmp_path)
    with pytest.raises(CharError, match="another characteriser, table or corner"):
        characterise.stored(cell, corner, table, True, tmp_path)


# Cells to simulate and cells to write

def test_every_cell_by_default_and_none_when_asked():
    table = cells.read()
    chosen, whole = characterise.choose(table, None, False)
    assert [cell.name for cell in chosen] == list(table.cells) and whole is table
    chosen, whole = characterise.choose(table, [], False)
    assert chosen == [] and whole is table


@pytest.mark.parametrize("wanted", [["mt_inv_1", "mt_tap"], ["mt_tap", "mt_inv_1"]])
def test_a_subset_keeps_the_list_order_either_way(wanted):
    chosen, part = characterise.choose(cells.read(), wanted, True)
    assert [cell.name for cell in chosen] == wanted
    assert list(part.cells) == ["mt_inv_1", "mt_tap"]


@pytest.mark.parametrize("wanted", [None, []])
def test_a_subset_without_cells_fails(wanted):
    with pytest.raises(CharError, match="--subset needs"):
        characterise.choose(cells.read(), wanted, True)


def test_a_subset_with_an_unknown_cell_fails():
    with pytest.raises(CharError, match="mt_nothing is not in the cell list"):
        characterise.choose(cells.read(), ["mt_inv_1", "mt_nothing"], True)


def test_the_rest_reuses_the_results_of_the_subset(tmp_path):
    table = cells.read()
    corner = spice.corners()[0]
    _, part = characterise.choose(table, ["mt_inv_1", "mt_fill_1"], True)
    source = spice.netlist_path("mt_inv_1", schematic=True)
    folder = tmp_path / corner.name / "mt_inv_1"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result_for("mt_inv_1", corner.name, source)))
    assert [entry["cell"] for entry in characterise.assemble(part, corner, True, tmp_path)] == ["mt_inv_1", "mt_fill_1"]
    missing = next(name for name in table.cells if name not in ("mt_inv_1", "mt_fill_1"))
    with pytest.raises(CharError, match=f"{missing} has no result"):
        characterise.assemble(table, corner, True, tmp_path)


# Liberty and Verilog

SLEWS, LOADS = [20e-12, 100e-12, 400e-12], [1e-15, 10e-15, 100e-15]


def written(tmp_path):
    """A small library with one inverter and one fill cell, whose tables follow a plain formula."""
    grid = [[slew / 2 + 1e3 * load for load in LOADS] for slew in SLEWS]
    arc = {"related": "A", "sense": "negative_unate", "slews": SLEWS, "loads": LOADS, **{kind: grid for kind in (
        "cell_rise", "rise_transition", "cell_fall", "fall_transition")}, "rise_power": grid, "fall_power": grid}
    inverter = {"cell": "mt_odd", "area": 8.8704, "footprint": "inv", "physical": "",
                "leakage": [{"when": "!A", "watts": 1e-13}, {"when": "A", "watts": 3e-13}],
                "inputs": {"A": {"rise_capacitance": 5e-15, "fall_capacitance": 7e-15}},
                "outputs": {"Y": {"function": "!A", "max_capacitance": 80e-15, "arcs": [arc]}}}
    fill = {"cell": "mt_gap", "area": 2.2176, "footprint": "fill", "physical": "fill"}
    tie = {"cell": "mt_high", "area": 4.4352, "physical": "", "leakage": [{"when": "1", "watts": 2e-13}], "inputs": {},
           "outputs": {"HI": {"function": "1", "arcs": []}}}
    path = tmp_path / "odd.lib"
    liberty.write(path, spice.Corner("odd", "tt", 3.3, 25), SLEWS, LOADS, [inverter, fill, tie], "test figures")
    return path


def test_liberty_reads_back(tmp_path):
    path = written(tmp_path)
    assert path.read_text().startswith("/* Generated by char/characterise.py")
    library = liberty.read(path)
    assert library.name == "mt_odd"
    cell = library.one("cell", "mt_odd")
    assert float(cell.get("cell_leakage_power")) == pytest.approx(0.2)
    assert float(cell.one("pin", "A").get("capacitance")) == pytest.approx(0.006)
    first, second, values = cell.one("pin", "Y").one("timing").one("cell_rise").table()
    assert list(first) == pytest.approx([0.02, 0.1, 0.4]) and list(second) == pytest.approx([0.001, 0.01, 0.1])
    assert values[2, 1] == pytest.approx(0.4 / 2 + 0.01)
    gap = library.one("cell", "mt_gap")
    assert gap.get("is_filler_cell") == "true" and not gap.all("pin") and len(gap.all("pg_pin")) == 2
    high = library.one("cell", "mt_high")
    assert high.one("pin", "HI").get("function") == "1" and not high.one("pin", "HI").all("timing")
    assert not high.all("leakage_power") and float(high.get("cell_leakage_power")) == pytest.approx(0.2)


def test_a_cut_liberty_fails():
    with pytest.raises(CharError, match="cut off"):
        liberty.read(CASES / "cut.lib")


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        liberty.read(tmp_path / "none.lib")


def test_interpolate_meets_the_grid_and_lies_between():
    first, second = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0])
    values = np.array([[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]])
    assert liberty.interpolate(first, second, values, 2.0, 20.0) == pytest.approx(5.0)
    assert liberty.interpolate(first, second, values, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert liberty.interpolate(first, second, values, 5.0, 20.0) == pytest.approx(14.0)


LISTED = {
    "mt_odd": cell_list.Cell("mt_odd", "logic", ("A", "Y", "VDD", "VSS"), {"Y": "!A"}),
    "mt_gap": cell_list.Cell("mt_gap", "fill", ("VDD", "VSS")),
    "mt_high": cell_list.Cell("mt_high", "tie", ("HI", "VDD", "VSS"), {"HI": "1"}),
}


def test_verilog_takes_the_entry_it_names(tmp_path):
    library = liberty.read(written(tmp_path))
    text = verilog.cell_text(library.one("cell", "mt_odd"), LISTED["mt_odd"])
    assert text.startswith("// Generated by views/make_verilog.py")
    assert "module mt_odd (A, Y);" in text
    assert "assign Y = ~A;" in text
    # 0.1 ns is an index slew; four times 6 fF lies nearest the 10 fF load.
    assert "(A => Y) = (0.0600, 0.0600);" in text
    assert "module mt_gap ();" in verilog.cell_text(library.one("cell", "mt_gap"), LISTED["mt_gap"])
    high = verilog.cell_text(library.one("cell", "mt_high"), LISTED["mt_high"])
    assert "assign HI = 1'b1;" in high and "specify" not in high


@pytest.mark.parametrize("order", [("A", "Y"), ("Y", "A")])
def test_verilog_ports_follow_the_list_in_either_order(tmp_path, order):
    library = liberty.read(written(tmp_path))
    listed = cell_list.Cell("mt_odd", "logic", (*order, "VDD", "VSS"), {"Y": "!A"})
    assert f"module mt_odd ({', '.join(order)});" in verilog.cell_text(library.one("cell", "mt_odd"), listed)


def test_verilog_refuses_pins_that_the_list_lacks(tmp_path):
    library = liberty.read(written(tmp_path))
    listed = cell_list.Cell("mt_odd", "logic", ("A", "Z", "VDD", "VSS"), {"Z": "!A"})
    with pytest.raises(CharError, match="the Liberty has pins A Y, the cell list A Z"):
        verilog.cell_text(library.one("cell", "mt_odd"), listed)


@pytest.mark.parametrize("capacitance, column", [(13.74e-3 / 4, 1), (13.76e-3 / 4, 2)])
def test_specify_load_just_either_side_of_the_midpoint(capacitance, column):
    slews, loads = [0.02, 0.1, 0.4], [1e-3, 4.5e-3, 23e-3]
    assert verilog.specify_point(slews, loads, capacitance) == (1, column)


def test_the_setup_covers_what_simulates_and_measures_only():
    names = {path.name for path in characterise.CHARACTERISER}
    assert {"characterise.py", "measure.py", "spice.py", "arcs.sp", "leakage.sp"} <= names
    assert not names & {"fo4.py", "liberty.py", "fo4.sp"}
    assert all(path.is_file() for path in characterise.CHARACTERISER)


@pytest.mark.parametrize("cell", ["mt_tiehi", "mt_absent"])
def test_the_fo4_chain_wants_an_inverter_or_buffer(cell):
    done = subprocess.run([sys.executable, "char/fo4.py", "--cell", cell], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and f"{cell} is no inverter or buffer of the cell list" in done.stderr, done.stderr
