import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "qa" / "pin_access.py"
CASES = ROOT / "tests" / "cases" / "qa"
TRACKS = ROOT / "block" / "platform" / "make_tracks.tcl"
CASE_LEFS = [CASES / f"{name}.lef" for name in ("pin_two", "pin_short_end", "pin_short_obs", "pin_two_across")]


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout


def points(output):
    found = {}
    for line in output.splitlines():
        if match := re.match(r"(\S+/\S+)\s+(\d+)\s*(.*)$", line):
            found[match[1]] = match[3].split()
    return found


# Counting

def test_pin_at_exactly_two_points():
    code, output = run(CASES / "pin_two.lef")
    assert code == 0, output
    assert points(output) == {"qa_two/A": ["0.480,1.260", "0.480,1.680"]}


@pytest.mark.parametrize("name", ["pin_short_end", "pin_short_obs"])
def test_pin_just_short(name):
    code, output = run(CASES / f"{name}.lef")
    assert code == 1
    assert points(output) == {f"qa_{name[4:]}/A": ["0.480,1.260"]}
    assert f"short of two: qa_{name[4:]}/A (1)" in output


def test_obstruction_at_spacing_passes():
    code, output = run(CASES / "pin_obs_at_space.lef")
    assert code == 0
    assert len(points(output)["qa_obs_at_space/A"]) == 2


def test_nearest_obstruction_decides_in_either_order(tmp_path):
    text = (CASES / "pin_short_obs.lef").read_text()
    far, near = "      RECT 0.000 3.000 0.960 3.300 ;\n", "      RECT 0.370 2.000 0.590 2.300 ;\n"
    assert far + near in text
    (tmp_path / "reversed.lef").write_text(text.replace(far + near, near + far))
    for path in (CASES / "pin_short_obs.lef", tmp_path / "reversed.lef"):
        assert points(run(path)[1]) == {"qa_short_obs/A": ["0.480,1.260"]}


def test_a_point_that_fits_both_pads_counts_once():
    code, output = run(CASES / "pin_both.lef")
    assert code == 0
    assert points(output) == {"qa_both/A": ["0.480,1.260", "0.480,1.680"]}


def test_pad_turns_for_a_pin_along_the_track():
    code, output = run(CASES / "pin_two_across.lef")
    assert code == 0
    assert points(output) == {"qa_two_across/A": ["0.480,1.260", "0.960,1.260"]}


def test_inverter_input_by_hand():
    # A is one Metal1 rect, x 0.850 to 1.070 and y 1.115 to 2.665, in a cell 1.92 wide.
    # Metal2 tracks lie at x = 0, 0.48, 0.96, 1.44 and 1.92, and only 0.96 falls in the pin. There the pad that is
    # 0.21 across (0.855 to 1.065) fits, and the one 0.29 across (0.815 to 1.105) is wider than the pin.
    # Metal1 tracks lie at y = 0.42 k, and the pad reaches 0.145 above and below its track:
    #   y = 0.84, pad 0.695 to 0.985, below the pin's end, fails
    #   y = 1.26, pad 1.115 to 1.405, bottom exactly on the pin's end, passes
    #   y = 1.68 and 2.10, inside, pass
    #   y = 2.52, pad 2.375 to 2.665, top exactly on the pin's end, passes
    #   y = 2.94, pad 2.795 to 3.085, above the pin's end, fails
    # The nearest other Metal1 is Y at x = 1.330 (0.265 from the pad) and the supply stubs ending at x = 0.540
    # (0.315 away), both clear of M1.b (0.18). That makes 4 points.
    by_hand = ["0.960,1.260", "0.960,1.680", "0.960,2.100", "0.960,2.520"]
    code, output = run(ROOT / "lef" / "mt_inv_1.lef")
    assert code == 0
    assert points(output)["mt_inv_1/A"] == by_hand


def test_committed_library_by_default():
    code, output = run()
    assert code == 0, output
    assert len(points(output)["mt_inv_1/Y"]) == 8
    assert "mt_tap" not in output and "VDD" not in output


def test_a_rect_may_name_its_mask():
    code, output = run(CASES / "pin_two_mask.lef")
    assert code == 0, output
    assert points(output) == {"qa_two_mask/A": ["0.480,1.260", "0.480,1.680"]}


# Share of pins

def test_share_at_target_passes():
    code, output = run(CASES / "share_at.lef")
    assert code == 0
    assert "9 of 10 (90.0 %)" in output
    assert "short of two: qa_share_at/P9 (1)" in output


def test_share_just_under_target_fails():
    code, output = run(CASES / "share_under.lef")
    assert code == 1
    assert "8 of 9 (88.9 %)" in output
    assert output.splitlines()[-1] == "pin_access: FAIL"


# Inputs that can't be read

@pytest.mark.parametrize("name, words", [
    ("pin_garbled", "a RECT needs four numbers"),
    ("pin_no_size", "qa_no_size has no SIZE"),
    ("pin_mask_garbled", "pin_mask_garbled.lef:18: 'A' is not a mask number"),
    ("pin_mask_short", "a RECT needs four numbers, not 'MASK 1 0.370 1.115 0.590'"),
    ("pin_flat", "pin_flat.lef:18: the RECT is empty or reversed"),
    ("pin_narrow", "pin_narrow.lef:18: the RECT is empty or reversed"),
    ("no_such_cell", "no LEF"),
])
def test_unreadable_lef_fails(name, words):
    code, output = run(CASES / f"{name}.lef")
    assert code == 2
    assert "can't run" in output and words in output


def test_library_without_signal_pins_fails():
    code, output = run(ROOT / "lef" / "mt_tap.lef", ROOT / "lef" / "mt_fill_1.lef")
    assert code == 2 and "no signal pin" in output


def test_cell_off_the_track_grid_fails(tmp_path):
    text = (CASES / "pin_two.lef").read_text().replace("SIZE 0.960 BY", "SIZE 0.965 BY")
    (tmp_path / "wide.lef").write_text(text)
    code, output = run(tmp_path / "wide.lef")
    assert code == 2 and "tracks move" in output


METAL1 = "make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
METAL2 = "make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"


@pytest.mark.parametrize("old, new, words", [
    (METAL1, "", "no make_tracks line for Metal1"),
    (METAL2, "", "no make_tracks line for Metal2"),
    (METAL1, METAL1.replace("-y_pitch 0.42", "-y_pitch 0,42"), "'0,42' is not a number"),
    (METAL1, METAL1.replace(" -y_pitch 0.42", ""), "Metal1 has no -y_pitch"),
    (METAL2, METAL2.replace("-x_offset 0.0 ", "-x_offset "), "make_tracks needs a layer and option pairs"),
    (METAL1, METAL1.replace("-y_pitch 0.42", "-y_pitch 0"), "a track pitch is not positive"),
    (METAL2, METAL2.replace("-x_pitch 0.48", "-x_pitch 0"), "a track pitch is not positive"),
], ids=["no Metal1", "no Metal2", "comma", "no pitch", "odd words", "Metal1 pitch 0", "Metal2 pitch 0"])
def test_garbled_tracks_fail(tmp_path, old, new, words):
    text = TRACKS.read_text()
    assert old in text
    (tmp_path / "make_tracks.tcl").write_text(text.replace(old, new))
    code, output = run("--tracks", tmp_path / "make_tracks.tcl", CASES / "pin_two.lef")
    assert code == 2 and words in output


def test_missing_tracks_fail(tmp_path):
    code, output = run("--tracks", tmp_path / "make_tracks.tcl", CASES / "pin_two.lef")
    assert code == 2 and "no track file" in output


# Comparison with OpenROAD

def compare(dump, *lefs):
    return run(*(lefs or CASE_LEFS), ROOT / "lef" / "mt_inv_1.lef", "--compare", dump)


def test_recorded_dump_agrees_and_disagrees():
    code, output = compare(CASES / "openroad_cases.txt")
    assert code == 1
    disagreements = [line for line in output.splitlines() if line.startswith("DISAGREE")]
    assert disagreements == [
        "DISAGREE qa_short_end/A: only OpenROAD has 0.480,1.680",
        "DISAGREE qa_short_obs/A: only OpenROAD has 0.480,1.680",
    ]
    assert "  OpenROAD off the grid, not compared  0.480,1.470" in output
    assert "dangling in classes 1" in output


def test_recorded_dump_in_three_orientations():
    code, output = run(ROOT / "lef" / "mt_inv_1.lef", "--compare", CASES / "openroad_cases.txt")
    assert code == 0, output
    assert "mt_inv_1/A: ours 4 a class, classes 0 (MX), 1 (MY), 2 (R0)" in output
    assert "  OpenROAD  0.960,1.260 x2 0.960,1.680 x2 0.960,2.100 x3 0.960,2.520 x3 0.960,2.940 0.960,3.360" in output


@pytest.mark.parametrize("old, new, words", [
    ("ap qa_two A 480 1680 Metal1 via\n", "", "DISAGREE qa_two/A: OpenROAD lacks 0.480,1.680"),
    ("ap qa_two A 480 1470", "ap qa_two B 480 1470", "DISAGREE qa_two/B: OpenROAD has points on a pin that the LEF here lacks"),
    ("grid Metal1 y 420 420", "grid Metal1 y 400 400",
     "the block's Metal1 tracks in y (origin 400, pitch 400) are not those of make_tracks.tcl"),
])
def test_a_changed_dump_disagrees(tmp_path, old, new, words):
    text = (CASES / "openroad_cases.txt").read_text()
    assert old in text
    (tmp_path / "dump.txt").write_text(text.replace(old, new))
    code, output = compare(tmp_path / "dump.txt", CASES / "pin_two.lef")
    assert code == 1
    assert words in output


@pytest.mark.parametrize("name, words", [
    ("openroad_garbled.txt", "openroad_garbled.txt:6: a number is garbled"),
    ("no_such_dump.txt", "no OpenROAD dump"),
])
def test_unreadable_dump_fails(name, words):
    code, output = compare(CASES / name, CASES / "pin_two.lef")
    assert code == 2 and words in output
