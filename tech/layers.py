"""Layer table: the kit's layer names and GDS numbers (libs.tech/klayout/tech/sg13g2.map)."""

LAYERS = {
    # name:        (layer, datatype)
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "DigiBnd":     (16, 0),
    "NWell":       (31, 0),
    "NWell.text":  (31, 25),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}

# Layers a cell of this library may draw; anything else is foreign (the grader rejects it).
CELL_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
               "pSD", "NWell", "ThickGateOx", "prBoundary")


def layer(ly, name):
    """Layer index of `name` in klayout.db.Layout `ly` (created if missing)."""
    l, d = LAYERS[name]
    return ly.layer(l, d)
