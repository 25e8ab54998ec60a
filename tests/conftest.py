import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Binary and ASCII raw files of tests/cases/rc.cir, written by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.cir", run / "rc.cir")
    done = subprocess.run(["ngspice", "-b", "-n", "rc.cir"], cwd=run,
                          capture_output=True, text=True)
    paths = {"binary": run / "rc_binary.raw", "ascii": run / "rc_ascii.raw"}
    missing = [name for name, path in paths.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        pytest.fail(f"ngspice failed (rc {done.returncode}, missing {missing}):\n{done.stdout}\n{done.stderr}")
    return paths
