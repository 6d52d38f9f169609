"""The Verilog model carries the Liberty's delays in a specify block and simulates in
Icarus Verilog: Y follows !A after exactly those delays."""
import re
import subprocess
from pathlib import Path

from char import liberty
from gen import verilog
from signoff import kit

REPO = Path(__file__).resolve().parents[1]
VIEW = REPO / "views" / "frost_hv.v"
LIB = REPO / "views" / f"{liberty.LIB_NAME}.lib"


def test_model_is_current(run_dir):
    out = verilog.write(run_dir / "frost_hv.v", LIB)
    assert Path(out).read_text() == VIEW.read_text(), "views/frost_hv.v is stale: run `make verilog`"


def test_icarus_simulates_the_specify_delays(run_dir, pdk):
    t = verilog.read_liberty(LIB.read_text())["hv_inv_x1"]
    rise, fall = verilog.middle(t["cell_rise"]), verilog.middle(t["cell_fall"])
    tb = run_dir / "tb.v"
    tb.write_text("""`timescale 1ns / 1ps
module tb;
  reg a = 0;
  wire y;
  hv_inv_x1 dut (.A(a), .Y(y));
  always @(y) $display("Y=%b at %0.4f", y, $realtime);
  initial begin
    #10 a = 1;
    #10 a = 0;
    #10 $finish;
  end
endmodule
""")
    sim = run_dir / "sim.vvp"
    subprocess.run([kit.tool("iverilog"), "-gspecify", "-o", str(sim), str(VIEW), str(tb)],
                   check=True, cwd=run_dir)
    out = subprocess.run([kit.tool("vvp"), "-n", str(sim)], capture_output=True, text=True,
                         cwd=run_dir).stdout
    events = [(m.group(1), float(m.group(2))) for m in re.finditer(r"Y=(\w) at ([\d.]+)", out)]
    assert events[-2:] == [("0", round(10 + fall, 3)), ("1", round(20 + rise, 3))], out
