"""ngspice runs in a private run folder: the kit's .spiceinit copied beside the deck,
PDK=ihp-sg13g2, one thread per run, tt corner of cornerMOShv.lib by default."""
import re
import shutil
import subprocess
from pathlib import Path

from signoff import kit

VDD = 3.3
TEMP = 27.0
CORNER = "mos_tt"
STEPS_MAX = 2_000_000          # ngspice 'tran' point limit (a count, not a time)


def prepare(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit("libs.tech", "ngspice", ".spiceinit"), run_dir / ".spiceinit")
    return run_dir


def run(deck, run_dir, name):
    """Write deck `name`.sp in run_dir, run ngspice in batch; returns {measure: value}.
    A measurement that failed is absent from the result."""
    run_dir = prepare(run_dir)
    sp = run_dir / f"{name}.sp"
    sp.write_text(deck)
    log = run_dir / f"{name}.log"
    with open(log, "w") as f:
        rc = subprocess.run([kit.tool("ngspice"), "-b", sp.name], stdout=f, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, env=kit.env(), cwd=run_dir).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        raise RuntimeError(f"ngspice failed on {sp} (exit {rc}, see {log})")
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def header(corner=CORNER, temp=TEMP):
    return (f".lib cornerMOShv.lib {corner}\n"
            f".temp {temp}\n"
            ".option reltol=1e-4\n")


def cdl_to_spice(text):
    """The kit's MOS models are subcircuits: CDL M cards become X cards for ngspice."""
    return re.sub(r"^M", "X", text, flags=re.M | re.I)


def post_layout(text):
    """Extracted devices carry their own junction and wiring caps: pre_layout=0 drops the
    model's estimate of them (the hv models default to pre_layout=1)."""
    return re.sub(r"^(X\S*\s.*\bsg13_hv_[np]mos\b.*)$", r"\1 pre_layout=0", text, flags=re.M)


def ports(text, cell):
    """Port order of subckt `cell` in a netlist (Magic orders them its own way)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"netlist has no subckt {cell}")
    return [t for t in m.group(1).split() if "=" not in t]
