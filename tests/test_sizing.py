"""The sizing scripts run on the tables that the build makes"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = sorted((ROOT / "tools").glob("size_*.py"))


def test_every_block_has_a_sizing_script():
    names = {path.stem.removeprefix("size_") for path in SCRIPTS}
    assert {"bias_gen", "synapse", "ota"} <= names


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_sizing_script_runs(script):
    run = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert len(run.stdout.splitlines()) > 3


def test_table_lookup_is_monotonic():
    sys.path.insert(0, str(ROOT / "tools"))
    import gmid

    weak = gmid.at_gm_id("nmos", 1.0, 20)
    strong = gmid.at_gm_id("nmos", 1.0, 10)
    assert strong["id_per_um"] > 3 * weak["id_per_um"]
    assert strong["vgs"] > weak["vgs"]
    with pytest.raises(ValueError):
        gmid.at_gm_id("nmos", 1.0, 100)
