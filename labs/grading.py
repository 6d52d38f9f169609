"""What every lab grader shares: the sandboxed run of a student's script, the reference
build, guards on the repository, and checks of a student's GDS. Graders judge only from
files they generate, into their own run folder, and check each file they read."""
import hashlib
import os
import signal
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from signoff import kit
from tech.layers import CELL_LAYERS, LAYERS

REPO = Path(__file__).resolve().parents[1]
SANDBOX = REPO / "labs" / "sandbox.py"
STEPS = 1_000_000         # Python lines a student script may execute
SHAPES = 20_000           # shapes a student cell may hold (flattened)


def protected_digest():
    """Digest of the repository's sources (what a script must not change)."""
    h = hashlib.sha256()
    for p in sorted(REPO.rglob("*")):
        rel = p.relative_to(REPO)
        if p.is_file() and rel.parts[0] not in ("run", ".venv", ".git", ".pytest_cache") \
                and "__pycache__" not in rel.parts:
            h.update(str(rel).encode())
            h.update(p.read_bytes())
    return h.hexdigest()


def run_student(script, run_dir, out_name):
    """Run `script` in the sandbox inside run_dir/student; returns (problem or None, log)."""
    folder = kit.fresh(Path(run_dir) / "student")
    out = folder / out_name
    env = dict(os.environ, PYTHONPATH=str(REPO), PYTHONDONTWRITEBYTECODE="1")
    before = protected_digest()
    p = subprocess.Popen([sys.executable, str(SANDBOX), "--steps", str(STEPS),
                          "--allow", str(REPO / "tech"), str(Path(script).resolve()), str(out)],
                         cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, start_new_session=True)
    log = p.communicate()[0].decode(errors="replace")
    try:
        os.killpg(p.pid, signal.SIGKILL)          # nothing the script started lives on
    except ProcessLookupError:
        pass
    (folder / "script.log").write_text(log)
    if protected_digest() != before:
        return "your script changed files of the course repository", log
    sandbox = [l for l in log.splitlines() if l.startswith("SANDBOX:")]
    if p.returncode != 0:
        if sandbox:
            return sandbox[-1].replace("SANDBOX: ", "script stopped: "), log
        last = [l for l in log.splitlines() if l.strip()][-1:] or ["(no output)"]
        return f"your script failed (exit {p.returncode}): {last[0]}", log
    if not out.is_file() or out.stat().st_size == 0:
        return f"your script wrote no GDS (expected it at argv[1] = {out.name})", log
    return None, log


def read_cell(gds, name, boundary):
    """Check a student's GDS: readable, one top cell `name`, within the shape limit, only
    the library's layers, prBoundary as `boundary`. Returns (problem or None, layout, cell)."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:                       # noqa: BLE001 - any unreadable file
        return f"GDS unreadable: {e}", None, None
    tops = [c.name for c in ly.top_cells()]
    if tops != [name]:
        return f"the GDS must hold one top cell named {name}; found {tops or 'none'}", None, None
    cell = ly.cell(name)
    n = 0
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            n += 1
            if n > SHAPES:
                return f"more than {SHAPES} shapes", None, None
            it.next()
    allowed = {LAYERS[k] for k in CELL_LAYERS}
    used = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not cell.bbox_per_layer(li).empty()}
    names = {v: k for k, v in LAYERS.items()}
    foreign = sorted(used - allowed)
    if foreign:
        return ("layers not used by this library's cells: "
                + ", ".join(names.get(f, f"{f[0]}/{f[1]}") for f in foreign)), None, None
    bnd = cell.bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    if bnd != boundary:
        return f"prBoundary is {bnd}, the template's is {boundary} (nm)", None, None
    if n < 10:
        return f"the cell holds only {n} shapes: nothing drawn", None, None
    return None, ly, cell


def labels(ly, cell):
    """{text: [points]} of the Metal1 labels and the merged Metal1 pin shapes."""
    out = {}
    it = cell.begin_shapes_rec(ly.layer(*LAYERS["Metal1.text"]))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.setdefault(t.string, []).append(t.position())
        it.next()
    pins = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS["Metal1.pin"]))).merged()
    return out, pins
