# Lab 1: a 3.3 V inverter, hv_inv_x1

You draw the library's inverter in the frost-trip row template, with `klayout.db`.

## Given

`stub/hv_inv_x1.py`: the cell (3 sites x 12 tracks = 1.44 x 5.04 um) with its prBoundary,
the VSS and VDD rails with their pins, and the well ties under the rails. Every dimension you
need is in `tech/rules.py` (typed from the kit's DRC deck: `nm("Gat.a3")` is 450 nm) and in
`tech/template.py` (bands, pin tracks; explained in `docs/template.md`). You may use the
helpers of `tech/draw.py`.

## To draw

1. The template bands: NWell, pSD and ThickGateOx.
2. The NFET, W 0.82 um, L 0.45 um, in the band `NMOS_Y0..NMOS_Y1`; the PFET, W 1.82 um,
   L 0.40 um, in `PMOS_Y0..PMOS_Y1`; one gate line at x = 0.72 um.
3. Contacts on sources, drains and the gate; Metal1 from the sources to the rails.
4. Pin A (a Metal1 pin shape on 8/2 with a label on 8/25) on pin track 2.10 um reaching the
   Metal2 track x = 0.48 um; pin Y joining both drains, reaching x = 0.96 um.

Run `python stub/hv_inv_x1.py out.gds` (with `PYTHONPATH` at the repository) and look at it
in KLayout.

## Grading

`make grade LAB=1 STUDENT=labs/lab1/stub/hv_inv_x1.py` (your copy). Your script runs in its
own folder with argv[1] the GDS to write; it may read `tech/` only, may not start processes,
and has 1,000,000 Python lines to finish. One verdict per check:

| check | passes when |
|---|---|
| `test_script_runs` | the script exits cleanly and writes the GDS |
| `test_cell_and_layers` | one top cell `hv_inv_x1`, the template's prBoundary, only library layers |
| `test_pins` | labels A, Y, VDD, VSS on Metal1 pin shapes |
| `test_drc` | the kit's DRC (extra rules on) finds 0 violations |
| `test_lvs` | the kit's LVS matches the reference netlist (the message lists what differs) |
| `test_extracted_bench` | Magic-extracted, your cell inverts with rise and fall delay within 20 % of the reference cell's (10 fF, 0.2 ns slew) |
