import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built_arrays(tmp_path_factory):
    """The folder where pcells/arrays.py has just written every array's GDS and CDL."""
    folder = tmp_path_factory.mktemp("arrays")
    result = subprocess.run([sys.executable, str(ROOT / "pcells" / "arrays.py"), "--out", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="session")
def clock_bench_output(tmp_path_factory):
    """What `signoff sim` prints for the clock-buffer bench at the typical corner."""
    done = subprocess.run(["signoff", "sim", "signoff/mt.toml", "clkbuf", "--corner", "typ_3p30V_25C", "-j", "1",
                           "--out", str(tmp_path_factory.mktemp("clkbuf"))], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# The clock-buffer bench and each cell's FO4 chain take up to half a minute. make pytest hands all the readers of one
# to a single worker (--dist loadgroup), so each runs once.
def pytest_collection_modifyitems(items):
    for item in items:
        if "clock_bench_output" in item.fixturenames:
            item.add_marker(pytest.mark.xdist_group("clock_bench"))
        elif "chains" in item.fixturenames:
            item.add_marker(pytest.mark.xdist_group(f"chain_{item.callspec.params['cell']}"))

