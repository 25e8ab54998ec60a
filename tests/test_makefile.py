import shutil
import subprocess

import pytest

from conftest import ROOT


def make_typ(code):
    """make typ with signoff replaced by echo and no dependency install, so nothing is simulated."""
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    return subprocess.run(["make", "-s", "typ", f"CODE={code}", "SIGNOFF=echo SIMULATE", "DEPS="],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("code", ["0", "1", "64", "99", "127"])
def test_typ_runs_a_code_inside_the_dac(code):
    done = make_typ(code)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"SIMULATE sim signoff/qlo.toml typ --corner tt --at code={code}"


@pytest.mark.parametrize("code", ["200", "128", "-1", "7.5", "abc", "", "064", "1 2", "0x40", "1e2"])
def test_typ_refuses_a_code_outside_0_to_127(code):
    done = make_typ(code)
    assert done.returncode != 0
    assert "SIMULATE" not in done.stdout
    assert f"CODE={code} is not a whole number from 0 to 127" in done.stderr
