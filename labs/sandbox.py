"""Run a student's layout script with limits by count, never by time.

    python labs/sandbox.py --steps N --allow DIR[,DIR] SCRIPT OUT.gds

The script runs as __main__ with argv [SCRIPT, OUT.gds] in the current folder (its own run
folder). Limits: N executed Python lines (then exit 3), 2 GiB of memory, 64 MiB per file
written. Refused: other processes, threads, sleeping, sockets, ctypes, changing the line
counter, writing outside the run folder, and reading the repository outside the allowed
folders (the reference cells, labs and views are off-limits). A refusal or crash exits
non-zero with the reason on stderr. Not covered: a script blocked in a lock or signal wait
counts no lines.
"""
import argparse
import os
import resource
import runpy
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
STEP_EXIT = 3
GUARD_EXIT = 4


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--steps", type=int, required=True)
    ap.add_argument("--allow", default="")
    ap.add_argument("script")
    ap.add_argument("out")
    a = ap.parse_args(argv[1:])
    script = Path(a.script).resolve()
    here = Path.cwd().resolve()
    readable_dirs = [Path(p).resolve() for p in a.allow.split(",") if p] + [here]
    readable_dirs += [Path(sys.prefix).resolve(), Path(sys.base_prefix).resolve()]   # the venv
    readable_dirs.append(Path(__file__).resolve())                # for tracebacks

    resource.setrlimit(resource.RLIMIT_AS, (2 << 30, 2 << 30))
    resource.setrlimit(resource.RLIMIT_FSIZE, (64 << 20, 64 << 20))

    def refuse(what):
        sys.stderr.write(f"SANDBOX: refused: {what}\n")
        sys.stderr.flush()
        os._exit(GUARD_EXIT)

    def inside(p, d):
        return p == d or d in p.parents

    def permitted(path, mode, flags):
        """Reads: anywhere but the repository, where only the allowed folders and the script.
        Writes: only the run folder."""
        if isinstance(path, int):
            return True                       # an already open descriptor
        p = Path(os.fsdecode(path)).resolve()
        writing = any(c in str(mode or "") for c in "wax+") or bool(flags & (os.O_WRONLY | os.O_RDWR))
        if writing:
            return inside(p, here)
        return not inside(p, REPO) or p == script or any(inside(p, d) for d in readable_dirs)

    tracing = {"armed": False}

    def hook(event, args):
        if event == "open" and not permitted(*args):
            refuse(f"opening {args[0]} (your script may read tech/ and write its run folder only)")
        elif event in ("sys.settrace", "sys.setprofile") and tracing["armed"]:
            refuse("changing the trace function")
        elif event.startswith(("subprocess.", "os.system", "os.exec", "os.posix_spawn",
                               "os.spawn", "os.fork", "os.forkpty", "pty.", "socket.",
                               "ctypes.")):
            refuse(event)
        elif event == "import" and args[0].split(".")[0] in ("ctypes", "_ctypes", "cells", "labs"):
            refuse(f"import {args[0]}")

    steps = [0]
    limit = a.steps

    def tracer(frame, event, arg):
        if event == "line":
            steps[0] += 1
            if steps[0] > limit:
                sys.stderr.write(f"SANDBOX: step limit: more than {limit} Python lines executed\n")
                sys.stderr.flush()
                os._exit(STEP_EXIT)
        return tracer

    # Lines are counted in this thread only, and a sleeping script counts none: refuse both.
    import _thread
    import threading
    import time
    time.sleep = lambda *_: refuse("time.sleep")
    _thread.start_new_thread = _thread.start_new = lambda *_: refuse("starting a thread")
    threading.Thread.start = lambda *_: refuse("starting a thread")
    sys.argv = [str(script), a.out]
    sys.path.insert(0, str(REPO))
    sys.dont_write_bytecode = True
    sys.addaudithook(hook)
    sys.settrace(tracer)
    tracing["armed"] = True
    runpy.run_path(str(script), run_name="__main__")
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(0)                               # no atexit handlers of the student's


if __name__ == "__main__":
    main(sys.argv)
