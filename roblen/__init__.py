"""Typed layout primitives for IHP SG13G2 1.2 V NMOS devices, and the blocks built from them."""

from .cells.base import CellError, Pin
from .cells.diffpair import DiffPair
from .cells.guardring import GuardRing
from .cells.inductor import CoupledInductor
from .cells.mim import MimArray
from .cells.mirror import Mirror
from .cells.rppd import RppdTerm
from .cells.section import LcSection
from .cells.shield import Shield
from .units import UnitError

__version__ = "0.1.0"

__all__ = ["CellError", "CoupledInductor", "DiffPair", "GuardRing", "LcSection", "MimArray", "Mirror", "Pin",
           "RppdTerm", "Shield", "UnitError"]
