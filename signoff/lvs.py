"""LVS two ways against a cell's CDL:
  klayout: the kit's run_lvs.py (--run_mode=deep); verdict from its Status line, since the
           script exits 0 on a mismatch;
  netgen:  Magic extraction (ngspice(lvs) style) and netgen with the kit's setup; verdict
           "Circuits match uniquely" with no "Property errors".

    python -m signoff.lvs GDS CELL CDL RUN_DIR
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from signoff import kit


def klayout(gds, cell, cdl, run_dir):
    run_dir = kit.fresh(run_dir)
    deck = kit.kit("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [kit.kit_python(), str(deck), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={cell}",
           f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    log = run_dir / "lvs.out"
    with open(log, "w") as f:
        subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    text = log.read_text(errors="replace")
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)", text)
    status = m.group(1) if m else "NONE"
    ext = next(iter(run_dir.glob("*_extracted.cir")), None)
    return {"status": status, "ok": status == "PASS", "log": str(log),
            "extracted": str(ext) if ext else None}


def magic_extract(gds, cell, run_dir, style):
    """Magic extraction into run_dir; style 'lvs' (M cards) or 'pex' (X cards + C)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = f"{cell}_{style}.spice"
    kit.magic("magic_ext.tcl", run_dir, f"magic_{style}.log",
              GDS=Path(gds).resolve(), CELL=cell, STYLE=style, OUT=out)
    path = run_dir / out
    if not path.exists():
        raise RuntimeError(f"Magic wrote no netlist (see {run_dir / f'magic_{style}.log'})")
    return path


def netgen(gds, cell, cdl, run_dir):
    run_dir = kit.fresh(run_dir)
    spice = magic_extract(gds, cell, run_dir, "lvs")
    setup = kit.kit("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    rpt = run_dir / "netgen.rpt"
    with open(run_dir / "netgen.log", "w") as f:
        subprocess.run([kit.tool("netgen"), "-batch", "lvs", f"{spice.name} {cell}",
                        f"{Path(cdl).resolve()} {cell}", str(setup), rpt.name],
                       stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=kit.env(), cwd=run_dir)
    text = rpt.read_text(errors="replace") if rpt.exists() else ""
    unique = "Circuits match uniquely" in text
    prop = "Property errors were found" in text
    return {"ok": unique and not prop, "match": unique, "property_errors": prop,
            "report": str(rpt), "extracted": str(spice)}


def main(argv):
    gds, cell, cdl, run = argv[1:5]
    k = klayout(gds, cell, cdl, Path(run) / "klayout")
    n = netgen(gds, cell, cdl, Path(run) / "netgen")
    text = (f"{cell}: KLayout LVS Status {k['status']}; netgen "
            f"{'match uniquely' if n['match'] else 'NO MATCH'}"
            f"{', property errors' if n['property_errors'] else ''}")
    Path(run, "summary.txt").write_text(text + "\n")
    print(text)
    return 0 if k["ok"] and n["ok"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
