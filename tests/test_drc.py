"""Kit DRC (extra rules on, --no_density): zero violations, counted from the .lyrdb, for the
lone cell and for abutted rows; a seeded fault is caught, so the check can fail."""
from conftest import FAULTS, mutate, run_script
from signoff import abut, drc

CELLS = ["hv_inv_x1"]


def test_cell_is_drc_clean(gds, run_dir):
    for cell in CELLS:
        res = drc.run(gds(cell), cell, run_dir / f"drc_{cell}")
        assert sum(res["rules"].values()) == 0, drc.summary(res)


def test_cell_is_clean_in_magic_drc_too(gds, run_dir):
    for cell in CELLS:
        res = drc.magic(gds(cell), cell, run_dir / f"magic_{cell}")
        assert res["count"] == 0, res["why"]


def test_abutted_rows_are_drc_clean(gds, run_dir):
    """Three copies left to right, and the flipped row above."""
    for cell in CELLS:
        top = abut.build(gds(cell), cell, run_dir / f"{cell}_abut.gds", n=3)
        res = drc.run(run_dir / f"{cell}_abut.gds", top, run_dir / f"drc_{top}")
        assert sum(res["rules"].values()) == 0, drc.summary(res)


def test_seeded_fault_is_caught(run_dir, pdk):
    """NFET drawn at the PFET's length: the deck reports Gat.a3 and nothing passes."""
    script = mutate("hv_inv_x1", run_dir / "fault.py", FAULTS["nfet_l040"])
    out = run_script(script, run_dir / "fault.gds")
    res = drc.run(out, "hv_inv_x1", run_dir / "drc")
    assert res["rules"]["Gat.a3"] == 1, drc.summary(res)
    mag = drc.magic(out, "hv_inv_x1", run_dir / "magic")
    assert mag["count"] > 0 and any("Gat.a3" in w for w in mag["why"]), mag
