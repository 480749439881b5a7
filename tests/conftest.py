import fcntl
import subprocess
import sys
import threading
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


def once_a_session(tmp_path_factory, worker_id, name, produce):
    """The text that produce(folder) returns, made by the first worker to ask while the others wait on a lock.

    A produce that raises keeps nothing, so the next worker to ask runs it again and fails in its turn.
    """
    session = tmp_path_factory.getbasetemp()
    if worker_id != "master":
        session = session.parent
    kept = session / f"{name}.txt"
    with open(session / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not kept.exists():
            kept.write_text(produce(session / name))
        return kept.read_text()


def clock_bench(tmp_path_factory, worker_id):
    """What `signoff sim` prints for the clock-buffer bench at the typical corner."""
    def simulate(folder):
        done = subprocess.run(["signoff", "sim", "signoff/mt.toml", "clkbuf", "--corner", "typ_3p30V_25C", "--out", str(folder)],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
        return done.stdout

    return once_a_session(tmp_path_factory, worker_id, "clkbuf", simulate)


# The clock-buffer bench runs half a minute on one core and two test files read it. One worker starts it beside its
# first test, and the tests that read it run last, so that no worker waits for it.
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: "clock_bench_printed" in item.fixturenames)


@pytest.fixture(scope="session", autouse=True)
def clock_bench_started(request, tmp_path_factory, worker_id):
    wanted = any("clock_bench_printed" in item.fixturenames for item in request.session.items)
    started = None
    if wanted and worker_id in ("master", "gw0"):
        # The first call of getbasetemp empties the session's folder, so it must not race the thread's
        tmp_path_factory.getbasetemp()
        started = threading.Thread(target=clock_bench, args=(tmp_path_factory, worker_id))
        started.start()
    yield
    if started:
        started.join()


@pytest.fixture(scope="session")
def clock_bench_printed(tmp_path_factory, worker_id):
    return clock_bench(tmp_path_factory, worker_id)


# A test marked alone writes into build/, so a worker refuses it rather than race another worker there
def pytest_collection_finish(session):
    alone = [item.nodeid for item in session.items if item.get_closest_marker("alone")]
    if alone and hasattr(session.config, "workerinput"):
        raise pytest.UsageError(f"{alone[0]} is marked alone and must not run in an xdist worker: run it without -n, "
                                "as make pytest does")
