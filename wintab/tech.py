# SG13G2 layers and rules for the own geometry

import os
import sys
import tempfile

KIT = "ihp-sg13g2"

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "MIM": (36, 0),
    "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
}

# Rules in um, named as in the kit's rule manual
RULES = {
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14, "Cnt.f": 0.11,
    "Gat.b": 0.18, "Gat.d": 0.07,
    "Act.a": 0.15, "Act.b": 0.21,
    "M1.a": 0.16, "M1.b": 0.18, "M1.e": 0.22, "M1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.e": 0.24,
    "M3.a": 0.20, "M3.b": 0.21, "M3.e": 0.24,
    "M4.a": 0.20, "M4.b": 0.21,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "V2.a": 0.19, "V2.b": 0.22, "V2.c": 0.005, "V2.c1": 0.05,
    "V3.a": 0.19, "V3.b": 0.22, "V3.c": 0.005, "V3.c1": 0.05,
    "NW.a": 0.62, "NW.b1": 1.8, "NW.c": 0.31, "NW.e": 0.24, "NW.f": 0.24,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18,
    "EXTB.b": 0.31, "Sal.b": 0.42,
    "LU.a": 20.0, "LU.b": 20.0,
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise RuntimeError(f"process kit {KIT} not found under PDK_ROOT ({root})")
    return path


def load_pcells():
    """Make the kit's SG13_dev PCell library available to klayout.db."""
    import klayout.db as db
    if db.Library.library_by_name("SG13_dev") is not None:
        return db.Library.library_by_name("SG13_dev")
    python = os.path.join(pdk_root(), "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)

    # Import in a private temporary folder. The kit writes and removes fixed-name files in the
    # temporary folder while it loads, so two builds that start together can remove each other's.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="wintab_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not register")
    return library
