# ------------------------------------------------------------------------
# rules.py  Kit rule values, layers and frame constants
# ------------------------------------------------------------------------

import json
import os
from pathlib import Path


# ------------------------------------------------------------------------
# Kit rule table
# ------------------------------------------------------------------------

def tech_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def load_rules(path=None):
    path = Path(path) if path else tech_file()
    if not path.is_file():
        raise FileNotFoundError(f"kit rule table not found: {path}")
    params = json.loads(path.read_text())["techParams"]
    return params


RULES = load_rules()


def rule(name):
    if name not in RULES:
        raise KeyError(f"rule {name} is not in the kit's rule table")
    return float(RULES[name])


# ------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}


# ------------------------------------------------------------------------
# Double-height frame
# ------------------------------------------------------------------------

SITE_WIDTH   = 0.48
CELL_HEIGHT  = 7.56
ROW_HEIGHT   = 3.78
RAIL_WIDTH   = 0.44
TAP_HEIGHT   = 0.30
NWELL_BOTTOM = 1.75
NWELL_TOP    = 5.81
NWELL_SIDE   = 0.24
GRID         = 0.005

# Implant edges copied from the kit's row cells, so that the frame abuts them
PSD_TAP_OVER  = 0.03
PSD_SIDE      = 0.07
PSD_PMOS_LOW  = 1.76
PSD_PMOS_HIGH = 3.60

# Device strips in the lower row; the upper row is the mirror image
NMOS_BOTTOM = 0.50
PMOS_TOP    = 3.20


def um(value):
    """A parameter in the kit's string style ("0.74u") or a number, in um."""
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value).strip()
    if text.endswith("u"):
        text = text[:-1]
    return float(text)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def dbu(value):
    """um to database units of 1 nm."""
    return int(round(value * 1000))
