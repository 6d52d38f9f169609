# frost-trip

A 3.3 V thick-oxide standard-cell library for IHP SG13G2 (`sg13_hv_nmos` / `sg13_hv_pmos`),
drawn with `klayout.db` from a rule table typed from the kit's DRC deck, signed off with the
kit's own tools, and graded layout labs built on it.

## Two commands

On a fresh machine of the project's kind (kit in `$PDK_ROOT/ihp-sg13g2`, ngspice, Magic,
netgen, OpenROAD, OpenSTA and Icarus on PATH):

```sh
make          # build and sign off the library: layout, drc, abut, lvs, pex, lef, lib, verilog
make test     # the test suite (CI runs exactly this, through .ci/run)
```

Each installs what it needs first (`make setup`: a `.venv` with the packages in
`requirements.txt`). Everything generated goes into `run/` (GDS, reports, extraction,
waveforms: never committed); the small views go into `views/` and are committed.

## Figures

| figure | value |
|---|---|
| row height | 12 Metal1 tracks = 5.04 um (site 0.48 x 5.04 um, `frost_hv_site`) |
| hv_inv_x1 area | 1.44 x 5.04 um = 7.26 um2 (3 sites) |
| hv_inv_x1 extracted delay, 10 fF, 0.2 ns input slew (tt, 3.3 V, 27 C) | rise 0.113 ns, fall 0.100 ns |
| hv_inv_x1 extracted vs schematic delay | within 2 % (limit 25 %) |
| `make test` on CI (8 cores) | see the closing line of `.ci/run` |

Figures not yet met are listed in [GAPS.md](GAPS.md).

## Layout of the repository

| folder | what |
|---|---|
| `tech/` | `layers.py` (kit layer names and GDS numbers), `rules.py` (the rule table), `template.py` (row template, derived from the rules; see `docs/template.md`), `draw.py` (drawing primitives), `cells.py` (the cell list) |
| `cells/<cell>/` | the cell's CDL, layout script and notes |
| `signoff/` | `drc.py`, `abut.py`, `lvs.py` (KLayout and Magic+netgen), `pex.py`, `magic_ext.tcl` |
| `char/` | ngspice benches (`bench.py`, `spice.py`) and the Liberty writer (`liberty.py`) |
| `gen/` | LEF from the layout (`lef.py`), Verilog from the Liberty (`verilog.py`) |
| `views/` | generated views: `frost_hv.lef`, `frost_hv_tt_3p3V_27C.lib`, `frost_hv.v` |
| `labs/` | the labs: `labN/` with a stub, a lab sheet and a pytest grader; `sandbox.py` and `grading.py` shared by the graders |
| `tests/` | the test suite |

## Make targets

`layout`, `drc`, `abut`, `lvs`, `pex`, `lef`, `lib`, `verilog`, `signoff` (drc abut lvs pex),
`views` (lef lib verilog), `test`, `grade`, `clean`. Each sign-off step writes
`run/<step>/<cell>/summary.txt` and fails on a miss: DRC counts violations from the kit's
`.lyrdb` (extra rules on, `--no_density` only), LVS reads the kit LVS's Status line and
netgen's report, pex requires the extracted delay within 25 % of the schematic's.

## Grading a lab

```sh
make grade LAB=1 STUDENT=path/to/hv_inv_x1.py
```

The grader builds and measures the reference cell, runs the student's script in a sandbox
(a count of executed lines, memory and file-size limits; no other processes; the reference
sources are unreadable; the repository must be unchanged afterwards) and prints one verdict
per check: script runs, cell and layers, pins, DRC, LVS, extracted bench. See
`labs/lab1/README.md`.
