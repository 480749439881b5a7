"""Characteriser runs in ngspice: the start-up file, run failures, outputs that do not follow and a second look at max_capacitance."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT))

from char import cells, characterise, measure, spice  # noqa: E402
from char.spice import CharError  # noqa: E402


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in spice.corners() if corner.process == "tt")


def test_ngspice_reads_the_start_up_file(tmp_path, typical):
    done = spice.run(tmp_path / "probe", "probe", typical, "v1 a 0 1\nr1 a 0 1k\n.control\nop\necho threads=$num_threads\nquit\n.endc")
    assert re.search(r"(?m)^threads=1\s*$", done.log)


def test_every_deck_sets_one_thread(tmp_path, typical):
    table = cells.read()
    bench = characterise.Bench(table.cells["mt_inv_1"], typical, table, schematic=True, build=tmp_path)
    bench.leakage()
    bench.sweep("slew0", table.slews[0], table.loads[:1])
    decks = sorted(tmp_path.rglob("deck.sp"))
    assert len(decks) == 2
    for deck in decks:
        assert "set num_threads=1" in (deck.parent / ".spiceinit").read_text().split("\n")


def test_only_spice_run_starts_ngspice():
    starters = [path.name for path in (ROOT / "char").glob("*.py") if re.search(r"Popen|subprocess\.run|os\.system", path.read_text())]
    assert starters == ["spice.py"]


def test_an_ngspice_error_fails(tmp_path, typical):
    with pytest.raises(CharError, match="ngspice failed in .*: .*nowhere"):
        spice.run(tmp_path / "broken", "broken", typical, '.include "nowhere.spice"\nv1 a 0 1\n.control\nop\nquit\n.endc')


def test_an_output_held_at_a_rail_stops_the_sweep(tmp_path, typical, monkeypatch):
    monkeypatch.setattr(spice, "netlist_path", lambda name, schematic=False: CASES / f"{name}.cdl")
    table = cells.read()
    bench = characterise.Bench(cells.Cell("mt_stuck", {"Y": "!A"}, loads=table.loads), typical, table, build=tmp_path)
    with pytest.raises(CharError, match=r"Y sits at 3\.3 V after mt_stuck at .*, A rising, so it does not follow the input as Y = !A says"):
        bench.sweep("slew0", table.slews[0], table.loads[:1])


def test_a_buffer_listed_as_an_inverter_stops_the_sweep(tmp_path, typical):
    table = cells.read()
    cell = cells.Cell("mt_buf_4", {"X": "!A"}, drive=4, loads=table.cells["mt_buf_4"].loads)
    bench = characterise.Bench(cell, typical, table, schematic=True, build=tmp_path)
    with pytest.raises(CharError, match=r"X sits at \S+ V before mt_buf_4 at .*, A rising, so it does not follow the input as X = !A says"):
        bench.sweep("slew0", table.slews[0], bench.loads[:1])


def slower_transitions(folder, corner, loads):
    """The slower output transition of mt_inv_1, from its schematic, at each load with a ramp of the largest table slew."""
    vdd, ramp = corner.vdd, measure.ramp_length(cells.read().slews[-1])
    netlist = spice.prepared(ROOT / "cells" / "mt_inv_1.cdl", folder)
    lines = [f'.include "{netlist}"', "x1 a y vdd vss mt_inv_1", f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} {vdd} 30n {vdd} {30e-9 + ramp:.6g} 0)", "cl y 0 1f", ".control"]
    for at, load in enumerate(loads):
        lines += [f"alter cl = {load:.6g}", "tran 1p 60n",
                  f"meas tran load{at}_fall trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1",
                  f"meas tran load{at}_rise trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1"]
    done = spice.run(folder / "second", "max_capacitance again", corner, "\n".join(lines + ["quit", ".endc"]))
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.log) if name.endswith(("_rise", "_fall"))}
    return [max(values[f"load{at}_rise"], values[f"load{at}_fall"]) for at in range(len(loads))]


def test_max_capacitance_against_a_second_simulation(tmp_path, typical):
    """max_capacitance is not simulated by signoff, so a plain deck with .meas checks it at one point."""
    table = cells.read()
    bench = characterise.Bench(table.cells["mt_inv_1"], typical, table, schematic=True, build=tmp_path / "char")
    last_row = bench.sweep("slew6", table.slews[-1], bench.loads)
    found = bench.max_capacitance(last_row)
    assert found < bench.loads[-1]

    whole, half = slower_transitions(tmp_path, typical, [found, found / 2])
    assert whole == pytest.approx(table.slews[-1], rel=0.02)
    # Half the load is far outside that band, so a factor of two could not pass.
    assert half < 0.75 * table.slews[-1]


def test_max_capacitance_at_the_fast_corner_is_the_largest_load(tmp_path):
    """At the fast corner mt_inv_1 is still quicker than max_transition at the largest load, so the search stops there."""
    fast = next(corner for corner in spice.corners() if corner.process == "ff")
    table = cells.read()
    bench = characterise.Bench(table.cells["mt_inv_1"], fast, table, schematic=True, build=tmp_path / "char")
    last_row = bench.sweep("slew6", table.slews[-1], bench.loads)
    assert bench.max_capacitance(last_row) == bench.loads[-1]
    assert not [run for run in bench.runs if run.folder.name.startswith("maxcap")]

    (largest,) = slower_transitions(tmp_path, fast, [bench.loads[-1]])
    assert largest < table.slews[-1]
    assert largest == pytest.approx(measure.slower(last_row[-1]), rel=0.02)


@pytest.mark.parametrize("cell", ["mt_tiehi", "mt_tielo"])
def test_a_tie_cell_runs_its_leakage_deck(tmp_path, typical, cell):
    table = cells.read()
    bench = characterise.Bench(table.cells[cell], typical, table, schematic=True, build=tmp_path)
    assert bench.inputs == []
    assert bench.leakage() == [{"when": "1", "watts": 0.0}]
    deck = next(tmp_path.rglob("deck.sp")).read_text()
    assert "alter vin" not in deck and "vin in" not in deck
