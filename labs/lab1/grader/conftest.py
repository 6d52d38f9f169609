"""Lab 1 grader set-up: --student SCRIPT, --run-dir FOLDER. The reference cell is built and
measured first; then the student's script runs in the sandbox; each check reads only what
this grader generated."""
import json
from pathlib import Path

import pytest

from labs import grading
from signoff import kit, lvs
from char import bench, spice
from tech import cells
from tech.draw import write_gds
from tech.layers import layer

CELL = "hv_inv_x1"
SLEW, LOAD = 0.2, 0.01           # bench: ns, pF


def pytest_addoption(parser):
    parser.addoption("--student", required=True, help="the student's layout script")
    parser.addoption("--run-dir", required=True, help="the grader's own run folder")


class Lab:
    """The grader's state: reference figures, the student's GDS, and check verdicts."""

    def __init__(self, student, run_dir):
        self.run = kit.fresh(run_dir)
        self.verdicts = {}
        # Reference first, from the library's own sources (trusted, before the student runs).
        self.ref_cdl = self.run / "reference" / f"{CELL}.cdl"
        self.ref_cdl.parent.mkdir()
        self.ref_cdl.write_text(cells.cdl(CELL).read_text())
        ref_gds = self.run / "reference" / f"{CELL}.gds"
        ref = cells.load(CELL)
        ly = write_gds(ref.draw, ref_gds)
        self.boundary = ly.cell(CELL).bbox_per_layer(layer(ly, "prBoundary"))
        self.pins = ref.PINS
        ext = lvs.magic_extract(ref_gds, CELL, self.run / "reference" / "pex", "pex")
        self.ref_bench = bench.arc(spice.post_layout(ext.read_text()), CELL, SLEW, LOAD,
                                   self.run / "reference" / "pex", "bench")
        # Then the student's script, sandboxed.
        self.problem, self.log = grading.run_student(student, self.run, f"{CELL}.gds")
        self.gds = self.run / "student" / f"{CELL}.gds"
        self.ly = self.cell = None
        if not self.problem:
            self.problem, self.ly, self.cell = grading.read_cell(self.gds, CELL, self.boundary)

    def need_layout(self):
        if self.problem:
            pytest.fail(f"no layout to check: {self.problem}", pytrace=False)


@pytest.fixture(scope="session")
def lab(request):
    try:
        return Lab(Path(request.config.getoption("--student")), request.config.getoption("--run-dir"))
    except kit.NoKit as e:
        pytest.fail(str(e), pytrace=False)


def pytest_runtest_logreport(report):
    if report.when == "call" or (report.when == "setup" and report.failed):
        name = report.nodeid.split("::")[-1]
        msg = "" if report.passed else str(report.longrepr).strip().splitlines()[-1]
        pytest_runtest_logreport.verdicts[name] = ("PASS" if report.passed else "FAIL", msg)


pytest_runtest_logreport.verdicts = {}


def pytest_terminal_summary(terminalreporter, config):
    v = pytest_runtest_logreport.verdicts
    ok = v and all(s == "PASS" for s, _ in v.values())
    terminalreporter.write_line("")
    terminalreporter.write_line(f"LAB 1 VERDICT: {'PASS' if ok else 'FAIL'}")
    for name, (s, msg) in v.items():
        terminalreporter.write_line(f"  {s}  {name}" + (f": {msg}" if msg else ""))
    Path(config.getoption("--run-dir"), "verdict.json").write_text(json.dumps(v, indent=1))
