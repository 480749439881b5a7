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


# A test marked alone writes into build/, so a worker refuses it rather than race another worker there
def pytest_collection_finish(session):
    alone = [item.nodeid for item in session.items if item.get_closest_marker("alone")]
    if alone and hasattr(session.config, "workerinput"):
        raise pytest.UsageError(f"{alone[0]} is marked alone and must not run in an xdist worker: run it without -n, "
                                "as make pytest does")
