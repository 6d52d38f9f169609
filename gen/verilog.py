"""Verilog functional models with a specify block whose delays are read from our Liberty:
the cell_rise / cell_fall entries at the table's middle slew and middle load.

    python -m gen.verilog OUT.v LIB
"""
import re
import sys

from tech import cells


def read_liberty(text):
    """{cell: {table kind: [[values]]}} for the timing tables of a Liberty file we wrote."""
    out = {}
    for cm in re.finditer(r"\bcell \((\w+)\) \{(.*?)\n  \}\n", text, re.S):
        tables = {}
        for tm in re.finditer(r"(\w+) \(\w+\) \{\s*values \((.*?)\);", cm.group(2), re.S):
            rows = re.findall(r'"([^"]*)"', tm.group(2))
            tables[tm.group(1)] = [[float(v) for v in r.split(",")] for r in rows]
        out[cm.group(1)] = tables
    return out


def middle(table):
    return table[len(table) // 2][len(table[0]) // 2]


def module(name, mod, tables):
    """One cell's module: a gate primitive for the function and a specify path."""
    func = mod.FUNCTION["Y"]
    if func == "!A":
        gate = "not (Y, A);"
    elif func == "A":
        gate = "buf (Y, A);"
    else:
        raise ValueError(f"{name}: no Verilog primitive for {func}")
    rise, fall = middle(tables["cell_rise"]), middle(tables["cell_fall"])
    return (f"`celldefine\nmodule {name} (A, Y);\n  input A;\n  output Y;\n\n  {gate}\n\n"
            f"  // delays (ns) from the Liberty at its middle input slew and load\n"
            f"  specify\n    (A => Y) = ({rise:.4f}, {fall:.4f});\n  endspecify\nendmodule\n"
            f"`endcelldefine\n")


def write(out, lib):
    tables = read_liberty(open(lib).read())
    text = "// frost-trip 3.3 V thick-oxide cells: functional models with specify delays\n"
    text += "`timescale 1ns / 1ps\n\n"
    for name in cells.CELLS:
        if name not in tables:
            raise ValueError(f"{lib} has no cell {name}")
        text += module(name, cells.load(name), tables[name]) + "\n"
    with open(out, "w") as f:
        f.write(text)
    return out


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])
