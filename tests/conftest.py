"""Shared fixtures: a private run folder per test (workers never share one), the kit
(a missing kit is reported as 'nokit', a failure), and cell GDS built from the scripts."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from signoff import kit

REPO = Path(__file__).resolve().parents[1]
RUN = Path(os.environ.get("RUN", REPO / "run")).resolve() / "pytest"


@pytest.fixture
def run_dir(request):
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    name = re.sub(r"[^\w.-]+", "_", request.node.name)
    return kit.fresh(RUN / worker / request.node.module.__name__.split(".")[-1] / name)


@pytest.fixture
def pdk():
    try:
        return kit.pdk_root()
    except kit.NoKit as e:
        pytest.fail(str(e))


@pytest.fixture
def gds(run_dir, pdk):
    """Factory: GDS of a library cell, written into this test's run folder."""
    return lambda cell: run_script(REPO / "cells" / cell / f"{cell}.py", run_dir / f"{cell}.gds")


def pytest_terminal_summary(terminalreporter):
    nokit = [r for r in terminalreporter.stats.get("failed", [])
             if "nokit" in str(getattr(r, "longrepr", ""))]
    terminalreporter.write_line(f"nokit: {len(nokit)}")


def mutate(cell, out, edits):
    """A copy of the cell's layout script with seeded faults: each (old, new) must apply."""
    text = (REPO / "cells" / cell / f"{cell}.py").read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"seeded fault does not apply: {old!r}"
        text = text.replace(old, new)
    Path(out).write_text(text)
    return Path(out)


def run_script(script, out):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    subprocess.run([sys.executable, str(script), str(out)], check=True, env=env)
    return out


# Seeded faults of hv_inv_x1 (edits to its layout script), shared by sign-off and lab tests.
FAULTS = {
    "nfet_l040": [('WN, LN = T.NMOS_W_MAX, nm("Gat.a3")', 'WN, LN = T.NMOS_W_MAX, nm("Gat.a4")')],
    "no_thickgateox": [("    return c.finish(PINS)",
                        "    cell.shapes(ly.layer(44, 0)).clear()\n    return c.finish(PINS)")],
    "no_gate_contact": [("pad = poly_contact(cell, xg, y_a)",
                         "pad = rect(xg - 130, y_a - 80, xg + 130, y_a + 80)")],
}
