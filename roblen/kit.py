"""The IHP SG13G2 kit as roblen uses it: name, layers and the rules that the generators draw to."""

import os
from pathlib import Path

NAME = "ihp-sg13g2"
NMOS = "sg13_lv_nmos"
VDD_NOMINAL = 1.2


class KitError(RuntimeError):
    """The kit named is not installed on this machine, or a part of it is missing."""


def check(name):
    """Returns the kit's folder, or refuses a kit that is not installed here."""
    if name != NAME:
        raise KitError(f"kit {name!r} is not supported: roblen draws for {NAME} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    folder = Path(root) / name
    if not folder.is_dir():
        raise KitError(f"kit {name!r} is not installed under {root}")
    return folder


def klayout_path():
    return check(NAME) / "libs.tech" / "klayout"


def magic_rc():
    return check(NAME) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


# LAYERS (layer, datatype) from the Layout Rules, layer table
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
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

# Metals from the bottom, with the cut that lands on each from below
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
        "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}

# Names of the same layers in the kit's technology LEF
LEF_NAMES = {metal: metal for metal in METALS}

# RULES in um, from the Layout Rules
RULES = {
    "grid": 0.005,
    "Act.a": 0.15, "Act.b": 0.21,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.b1": 0.20, "Cnt.c": 0.07,
    "pSD.c1": 0.03, "pSD.a": 0.31,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.e": 0.22, "M1.f": 0.60,
    "Mn.a": 0.20, "Mn.b": 0.21, "Mn.e": 0.24, "Mn.f": 0.60,
    "V1.a": 0.19, "V1.b": 0.22, "V1.b1": 0.29, "V1.c": 0.01, "V1.c1": 0.05,
    "Vn.a": 0.19, "Vn.b": 0.22, "Vn.b1": 0.29, "Vn.c": 0.005, "Vn.c1": 0.05,
    "TV1.a": 0.42, "TV1.b": 0.42, "TV1.c": 0.10, "TV1.d": 0.42,
    "TM1.a": 1.64, "TM1.b": 1.64,
    "TV2.a": 0.90, "TV2.b": 1.06, "TV2.c": 0.50, "TV2.d": 0.50,
    "TM2.a": 2.00, "TM2.b": 2.00, "TM2.bR": 5.00,
    "MIM.a": 1.14, "MIM.b": 0.60, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.e": 0.60,
}

# Minimum sizes that the cell fields accept, in metres
MIN_L_NMOS = 0.13e-6
MIN_W_NMOS = 0.15e-6
MIN_W_TM2 = RULES["TM2.a"] * 1e-6
MIN_S_TM2 = RULES["TM2.b"] * 1e-6
MIN_W_RPPD = 0.5e-6
MIN_L_RPPD = 0.5e-6
MIN_W_MIM = RULES["MIM.a"] * 1e-6
MIN_W_M1 = RULES["M1.a"] * 1e-6

# Maximum sizes, from the kit's PCell parameters (nmos_maxW, nmos_maxL, nmos_maxNG, rppd_maxW, rppd_maxL,
# cmim_maxLW); the nmos width limit is taken per finger
MAX_W_NMOS = 10e-6
MAX_L_NMOS = 10e-6
MAX_NG_NMOS = 100
MAX_W_RPPD = 1e-3
MAX_L_RPPD = 1e-3
MAX_W_MIM = 1e-3

# Largest extent of a drawn winding, ring, shield or array, ours and not the kit's
MAX_EXTENT = 1e-3
MAX_RING = 10e-6
MAX_UNITS = 100

# Sheet values at tt and 27 C, from the Process Specification
RSH_TM2 = 0.011
RSH_TM1 = 0.018
TC_TM2 = 3800e-6
TC_TM1 = 3700e-6
RSH_RPPD = 260.0
CMIM_F_PER_M2 = 1.5e-3
