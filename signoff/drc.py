"""Kit DRC: run_drc.py with its extra rules on and only --no_density (a lone cell or a row
cannot meet chip density). The verdict is counted from the .lyrdb, not the exit code.
Magic's full DRC runs beside it as a second opinion.

    python -m signoff.drc GDS CELL RUN_DIR
"""
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from signoff import kit


def run(gds, cell, run_dir, mp=1):
    """Run the deck; returns {"rules": Counter(rule -> count), "items": [(rule, where)]}."""
    run_dir = kit.fresh(run_dir)
    deck = kit.kit("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    cmd = [kit.kit_python(), str(deck), f"--path={Path(gds).resolve()}", f"--topcell={cell}",
           f"--run_dir={run_dir.resolve()}", "--no_density", f"--mp={mp}"]
    log = run_dir / "drc.out"
    with open(log, "w") as f:
        subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=kit.env(), cwd=run_dir)
    dbs = list(run_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        raise RuntimeError(f"DRC wrote no report in {run_dir} (see {log})")
    return read_lyrdb(dbs[0])


def read_lyrdb(path):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase()
    db.load(str(path))
    items = []
    for it in db.each_item():
        rule = db.category_by_id(it.category_id()).name()
        where = next((str(v) for v in it.each_value()), "")
        items.append((rule, where))
    return {"rules": Counter(r for r, _ in items), "items": items, "report": str(path)}


def magic(gds, cell, run_dir):
    """Magic's full DRC: {"count": n, "why": {rule text: boxes}}."""
    run_dir = kit.fresh(run_dir)
    out = kit.magic("magic_drc.tcl", run_dir, "magic_drc.log", GDS=Path(gds).resolve(), CELL=cell)
    m = re.search(r"MAGIC_DRC_COUNT (\d+)", out)
    if not m:
        raise RuntimeError(f"Magic DRC gave no count (see {run_dir / 'magic_drc.log'})")
    why = {w: int(n) for w, n in re.findall(r"^WHY: (.*) \((\d+)\)$", out, re.M)}
    return {"count": int(m.group(1)), "why": why}


def summary(result):
    if not result["rules"]:
        return "DRC clean (0 violations)"
    lines = [f"DRC: {sum(result['rules'].values())} violations"]
    for rule, n in sorted(result["rules"].items()):
        where = next(w for r, w in result["items"] if r == rule)
        lines.append(f"  {rule}: {n}  first at {where}")
    return "\n".join(lines)


def main(argv):
    res = run(argv[1], argv[2], argv[3])
    mag = magic(argv[1], argv[2], Path(argv[3]) / "magic")
    text = summary(res) + f"\nMagic DRC: {mag['count']} errors" + "".join(
        f"\n  {w}: {n}" for w, n in mag["why"].items())
    Path(argv[3], "summary.txt").write_text(text + "\n")
    print(f"{argv[2]}: {text}")
    return 1 if res["rules"] or mag["count"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
