"""Characteriser runs in ngspice: the start-up file, run failures and a second look at max_capacitance."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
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


def test_max_capacitance_against_a_second_simulation(tmp_path, typical):
    """max_capacitance is not simulated by signoff, so a plain deck with .meas checks it at one point."""
    table = cells.read()
    bench = characterise.Bench(table.cells["mt_inv_1"], typical, table, schematic=True, build=tmp_path / "char")
    last_row = bench.sweep("slew6", table.slews[-1], bench.loads)
    found = bench.max_capacitance(last_row)

    vdd, ramp = typical.vdd, measure.ramp_length(table.slews[-1])
    netlist = spice.prepared(ROOT / "cells" / "mt_inv_1.cdl", tmp_path)
    lines = [f'.include "{netlist}"', "x1 a y vdd vss mt_inv_1", f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} {vdd} 30n {vdd} {30e-9 + ramp:.6g} 0)", "cl y 0 1f", ".control"]
    for name, load in (("whole", found), ("half", found / 2)):
        lines += [f"alter cl = {load:.6g}", "tran 1p 60n",
                  f"meas tran {name}_fall trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1",
                  f"meas tran {name}_rise trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1"]
    done = spice.run(tmp_path / "second", "max_capacitance again", typical, "\n".join(lines + ["quit", ".endc"]))
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.log) if name.endswith(("_rise", "_fall"))}
    whole, half = (max(values[f"{name}_rise"], values[f"{name}_fall"]) for name in ("whole", "half"))
    assert whole == pytest.approx(table.slews[-1], rel=0.02)
    # Half the load is far outside that band, so a factor of two could not pass.
    assert half < 0.75 * table.slews[-1]


@pytest.mark.parametrize("cell", ["mt_tiehi", "mt_tielo"])
def test_a_tie_cell_runs_its_leakage_deck(tmp_path, typical, cell):
    table = cells.read()
    bench = characterise.Bench(table.cells[cell], typical, table, schematic=True, build=tmp_path)
    assert bench.inputs == []
    assert bench.leakage() == [{"when": "1", "watts": 0.0}]
    deck = next(tmp_path.rglob("deck.sp")).read_text()
    assert "alter vin" not in deck and "vin in" not in deck
