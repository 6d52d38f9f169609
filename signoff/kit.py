"""Where the kit and the tools are. Nothing of the kit is copied into the repository; files
a tool needs at run time are copied into the run folder."""
import os
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
REPO = Path(__file__).resolve().parents[1]


class NoKit(RuntimeError):
    """The kit or a tool is missing: tests report this as 'nokit'."""


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK / "libs.tech").is_dir():
        raise NoKit(f"nokit: {PDK} not found under PDK_ROOT={root}")
    return root


def kit(*parts):
    """A path inside the kit, which must exist."""
    p = pdk_root().joinpath(PDK, *parts)
    if not p.exists():
        raise NoKit(f"nokit: missing {p}")
    return p


def tool(name):
    """An executable on PATH."""
    p = shutil.which(name)
    if not p:
        raise NoKit(f"nokit: {name} not on PATH")
    return p


def kit_python():
    """The Python that runs the kit's run_drc.py / run_lvs.py (klayout, docopt)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not Path(exe).exists():
        raise NoKit("nokit: PYTHON_EXE not set")
    return exe


def env():
    """Environment for the kit's tools: PDK set to this kit (the machine default is sky130A)."""
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = PDK
    e["PYTHONPATH"] = str(REPO)
    return e


def fresh(folder):
    """An empty run folder (one per worker and step), as an absolute path."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def magic(tcl, run_dir, log, **variables):
    """Run a Magic Tcl script of ours, batch, with the kit's magicrc, in run_dir; the script
    reads `variables` from its environment. Returns Magic's output (also written to log)."""
    e = env()
    e.update({k: str(v) for k, v in variables.items()})
    rc = kit("libs.tech", "magic", "ihp-sg13g2.magicrc")
    p = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(REPO / "signoff" / tcl)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, env=e, cwd=run_dir)
    out = p.stdout + p.stderr
    Path(run_dir, log).write_text(out)
    return out
