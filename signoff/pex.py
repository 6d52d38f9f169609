"""Post-layout check: Magic extraction with parasitic capacitances, then the same ngspice
bench on the extracted netlist (pre_layout=0) and on the schematic (CDL) netlist.

    python -m signoff.pex GDS CELL CDL RUN_DIR
"""
import json
import sys
from pathlib import Path

from char import bench, spice
from signoff import kit, lvs

SLEW = 0.2                  # ns, 20-80 % input slew of the bench
LOADS = (0.01, 0.05)        # pF


def run(gds, cell, cdl, run_dir, loads=LOADS, slew=SLEW):
    run_dir = kit.fresh(run_dir)
    ext = lvs.magic_extract(gds, cell, run_dir, "pex")
    nets = {"extracted": spice.post_layout(ext.read_text()),
            "schematic": spice.cdl_to_spice(Path(cdl).read_text())}
    out = {}
    for view, text in nets.items():
        for load in loads:
            key = f"{view}_{round(load * 1000)}fF"
            out[key] = bench.arc(text, cell, slew, load, run_dir, key)
    (run_dir / "pex.json").write_text(json.dumps(out, indent=1))
    return out


TOLERANCE = 0.25           # extracted delay within 25 % of the schematic's on the same bench


def check(res, loads=LOADS):
    """Problems found in a pex result, in words ([] when the extracted cell is good)."""
    bad = []
    for load in loads:
        e, s = res[f"extracted_{round(load * 1000)}fF"], res[f"schematic_{round(load * 1000)}fF"]
        for k in ("cell_rise", "cell_fall"):
            dev = e[k] / s[k] - 1
            if abs(dev) > TOLERANCE:
                bad.append(f"{k} at {load * 1000:g} fF: extracted {e[k]:.4f} ns vs schematic "
                           f"{s[k]:.4f} ns ({dev:+.0%}, limit {TOLERANCE:.0%})")
    return bad


def table(res):
    lines = [f"{'bench':22s} {'rise':>8s} {'fall':>8s} {'tr_rise':>8s} {'tr_fall':>8s}  (ns)"]
    for key, r in res.items():
        lines.append(f"{key:22s} {r['cell_rise']:8.4f} {r['cell_fall']:8.4f} "
                     f"{r['rise_transition']:8.4f} {r['fall_transition']:8.4f}")
    return "\n".join(lines)


def main(argv):
    res = run(*argv[1:5])
    bad = check(res)
    text = table(res) + "\n" + ("\n".join(bad) if bad else f"extracted within {TOLERANCE:.0%} of schematic")
    Path(argv[4], "summary.txt").write_text(text + "\n")
    print(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
