"""Liberty from our ngspice runs: OpenSTA reads it with no warning, tables are 5 x 5 and
physical, and one table point re-simulated now agrees within 2 %."""
import re
import subprocess
from pathlib import Path

from char import bench, liberty, spice
from gen.verilog import read_liberty
from signoff import kit
from tech import cells

REPO = Path(__file__).resolve().parents[1]
VIEW = REPO / "views" / f"{liberty.LIB_NAME}.lib"


def test_opensta_reads_it_without_warning(run_dir, pdk):
    tcl = run_dir / "read.tcl"
    tcl.write_text(f"read_liberty {VIEW}\nreport_lib_cell {liberty.LIB_NAME}/hv_inv_x1\nexit\n")
    p = subprocess.run([kit.tool("sta"), "-no_init", "-no_splash", str(tcl)],
                       capture_output=True, text=True, cwd=run_dir)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"(?i)warning|error", log), log
    assert "A -> Y" in log and "function=!A" in log


def test_tables_are_complete_and_physical():
    text = VIEW.read_text()
    t = read_liberty(text)["hv_inv_x1"]
    for kind in liberty.TABLES + ("rise_power", "fall_power"):
        assert len(t[kind]) == 5 and all(len(r) == 5 for r in t[kind]), kind
    for kind in liberty.TABLES:
        for row in t[kind]:
            assert all(0 < a < b for a, b in zip(row, row[1:])), f"{kind} not rising with load"
    cap = float(re.search(r"pin \(A\).*?capacitance : ([\d.]+)", text, re.S).group(1))
    assert 0.002 < cap < 0.02                                     # pF
    leak = [float(v) for v in re.findall(r"value : ([\d.eE+-]+);", text)]
    assert len(leak) == 2 and all(v > 0 for v in leak)
    assert "area : 7.2576;" in text                               # 1.44 x 5.04 um


def test_a_table_point_resimulates_within_2_percent(run_dir, pdk):
    t = read_liberty(VIEW.read_text())["hv_inv_x1"]
    i, j = 3, 2
    net = spice.cdl_to_spice(cells.cdl("hv_inv_x1").read_text())
    r = bench.arc(net, "hv_inv_x1", liberty.SLEWS[i], liberty.LOADS[j], run_dir, "point")
    for kind in liberty.TABLES:
        lib, now = t[kind][i][j], r[kind]
        assert abs(lib / now - 1) < 0.02, f"{kind}: Liberty {lib} ns, re-simulated {now:.5f} ns"
