"""Small SPICE/CDL reader for MOS netlists: enough to compare a layout's extracted devices
with a reference CDL and say, in words, what differs."""
import re
from collections import Counter

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * UNIT[m.group(2)]


def read(text, cell):
    """Devices of subckt `cell`: (ports, [dict(type, d, g, s, b, w, l)]), W and L in um."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    ports, devices, inside = None, [], False
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt" and tok[1] == cell:
            ports, inside = [t for t in tok[2:] if "=" not in t], True
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "mx":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            d, g, s, b, typ = pos[:5]
            m = value(params.get("m", "1"))          # W is the total width of all ng fingers
            devices.append(dict(type=typ, d=d, g=g, s=s, b=b,
                                w=round(value(params["w"]) * 1e6 * m, 4),
                                l=round(value(params["l"]) * 1e6, 4)))
    if ports is None:
        raise ValueError(f"no subckt {cell}")
    return ports, devices


def signature(devices):
    """Order-free description: device type, W, L and the pin-named terminals."""
    out = Counter()
    for d in devices:
        sd = tuple(sorted((d["d"], d["s"])))
        out[(d["type"], d["w"], d["l"], d["g"], sd, d["b"])] += 1
    return out


def differences(ref, got, pins):
    """What `got` (extracted) lacks or has beyond `ref` (reference), in words; [] if equal.
    Only nets named in `pins` are compared by name; internal nets count as '*'."""
    def norm(devs):
        n = lambda x: x if x in pins else "*"
        return [dict(d, d=n(d["d"]), g=n(d["g"]), s=n(d["s"]), b=n(d["b"])) for d in devs]
    r, g = signature(norm(ref)), signature(norm(got))
    words = []
    for key, n in (r - g).items():
        typ, w, l, gate, sd, b = key
        words.append(f"missing {n} x {typ} W={w}u L={l}u gate={gate} s/d={'/'.join(sd)} bulk={b}")
    for key, n in (g - r).items():
        typ, w, l, gate, sd, b = key
        words.append(f"unexpected {n} x {typ} W={w}u L={l}u gate={gate} s/d={'/'.join(sd)} bulk={b}")
    return words
