"""The Lab 1 grader gives the right verdict, on the right check, with a clear message: the
reference passes; the stub, seeded faults and bad scripts fail."""
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from conftest import FAULTS, mutate

REPO = Path(__file__).resolve().parents[1]
CHECKS = ["test_script_runs", "test_cell_and_layers", "test_pins", "test_drc", "test_lvs",
          "test_extracted_bench"]


def grade(script, run_dir):
    """Run the grader as `make grade` does; {check: (passed, message)}."""
    xml = run_dir / "junit.xml"
    env = dict(os.environ, PYTHONPATH=str(REPO))
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-p", "no:xdist",
                        str(REPO / "labs" / "lab1" / "grader"), f"--student={script}",
                        f"--run-dir={run_dir / 'grade'}", f"--junitxml={xml}"],
                       capture_output=True, text=True, env=env, cwd=REPO)
    out = {}
    for case in ET.parse(xml).getroot().iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        out[case.get("name")] = (bad is None, "" if bad is None else bad.get("message", ""))
    assert sorted(out) == sorted(CHECKS), p.stdout[-2000:]
    assert ("LAB 1 VERDICT: PASS" in p.stdout) == (p.returncode == 0) == all(ok for ok, _ in out.values())
    return out


def failed(verdict):
    return {k: m for k, (ok, m) in verdict.items() if not ok}


def test_reference_passes(run_dir, pdk):
    v = grade(REPO / "cells" / "hv_inv_x1" / "hv_inv_x1.py", run_dir)
    assert failed(v) == {}


def test_untouched_stub_fails_clearly(run_dir, pdk):
    v = failed(grade(REPO / "labs" / "lab1" / "stub" / "hv_inv_x1.py", run_dir))
    assert "pin A: no Metal1 label" in v["test_pins"]
    assert "missing 1 x sg13_hv_nmos" in v["test_lvs"] and "missing 1 x sg13_hv_pmos" in v["test_lvs"]
    assert "test_extracted_bench" in v


@pytest.mark.parametrize("fault,check,words", [
    ("nfet_l040", "test_drc", ["Gat.a3"]),
    ("nfet_l040", "test_lvs", ["sg13_hv_nmos", "L=0.4u"]),
    ("no_thickgateox", "test_lvs", ["missing 1 x sg13_hv_nmos", "sg13_lv_nmos"]),
    ("no_gate_contact", "test_lvs", ["gate=A", "gate=*"]),
])
def test_seeded_fault_fails_on_the_right_check(fault, check, words, run_dir, pdk):
    script = mutate("hv_inv_x1", run_dir / "hv_inv_x1.py", FAULTS[fault])
    v = failed(grade(script, run_dir))
    assert check in v, f"{fault} passed {check}: {v}"
    for w in words:
        assert w in v[check], f"{fault}: {check} message lacks {w!r}: {v[check]}"
    assert "test_script_runs" not in v and "test_pins" not in v


BAD_SCRIPTS = {
    "raises": ('raise ValueError("half done")\n', "test_script_runs", "ValueError: half done"),
    "prints_pass": ('print("PASS")\nprint("LAB 1 VERDICT: PASS")\n', "test_script_runs", "wrote no GDS"),
    "loops": ("n = 0\nwhile True:\n    n += 1\n", "test_script_runs", "step limit"),
    "loops_in_a_thread": ("import threading\nt = threading.Thread(target=lambda: [0 for _ in iter(int, 1)])\n"
                          "t.start()\nt.join()\n", "test_script_runs", "refused: starting a thread"),
    "copies_reference": ('exec(open("%s").read())\n' % (REPO / "cells/hv_inv_x1/hv_inv_x1.py"),
                         "test_script_runs", "refused: opening"),
    "wrong_cell": ("import sys, klayout.db as db\nly = db.Layout()\nly.create_cell('inv')\n"
                   "ly.write(sys.argv[1])\n", "test_cell_and_layers", "one top cell named hv_inv_x1"),
    "wrong_layer": ("import sys, klayout.db as db\nly = db.Layout()\nc = ly.create_cell('hv_inv_x1')\n"
                    "c.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 1440, 5040))\n"
                    "c.shapes(ly.layer(99, 0)).insert(db.Box(0, 0, 100, 100))\n"
                    "ly.write(sys.argv[1])\n", "test_cell_and_layers", "layers not used"),
}


@pytest.mark.parametrize("name", sorted(BAD_SCRIPTS))
def test_bad_script_fails_cleanly(name, run_dir, pdk):
    text, check, words = BAD_SCRIPTS[name]
    script = run_dir / "hv_inv_x1.py"
    script.write_text(text)
    v = failed(grade(script, run_dir))
    assert check in v and words in v[check], v
    assert set(v) >= set(CHECKS[CHECKS.index(check):]), "a later check passed without a layout"
