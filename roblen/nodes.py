"""The capacitance on a line node of an extracted netlist, as the sizing counts it."""

from . import extract, kit, study, units
from .cells.base import CellError
from .cells.mim import MimArray


class NodeError(ValueError):
    pass


def elements(text, cell):
    """The element lines of a cell's subcircuit in an extracted netlist."""
    try:
        lines = extract._spice_lines(text)
    except Exception as error:
        raise NodeError(f"netlist of {cell} cannot be read: {error}") from None
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1] == cell), None)
    if start is None:
        raise NodeError(f"the netlist holds no .subckt {cell}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise NodeError(f".subckt {cell} has no .ends")


def _parameters(line, tokens):
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals:
            raise NodeError(f"cannot read {token!r} in {line!r}")
        values[key.lower()] = value
    return values


def node_capacitance(lines, node):
    """(wiring, trim, gate) capacitance on node in F.

    wiring is every capacitor to another net, trim the cap_cmim devices by their area and edge, and gate the
    sg13_lv_nmos gates on the node at the study's Cgg per width, as the sizing sized the trims.
    """
    wiring = trim = width = 0.0
    seen = False
    for line in lines:
        tokens = line.split()
        kind = tokens[0][0].upper()
        try:
            if kind == "C":
                if len(tokens) < 4:
                    raise NodeError(f"cannot read the capacitor {line!r}")
                first, second = tokens[1:3]
                if node in (first, second):
                    seen = True
                    if first != second:
                        wiring += units.parse(tokens[0], tokens[3], "F")
            elif kind == "X" and len(tokens) > 4 and tokens[3].lower() == "cap_cmim" and node in tokens[1:3]:
                seen = True
                values = _parameters(line, tokens[4:])
                unit = MimArray(name="trim", w=values["w"], l=values["l"])
                trim += unit.capacitance_f * int(values.get("m", "1"))
            elif kind == "X" and len(tokens) > 5 and tokens[5].lower() == kit.NMOS and tokens[2] == node:
                seen = True
                width += units.parse("w", _parameters(line, tokens[6:])["w"], "m")
        except (units.UnitError, CellError, KeyError, ValueError) as error:
            raise NodeError(f"cannot read {line!r}: {error}") from None
    if not seen:
        raise NodeError(f"node {node} is on no capacitor, trim or gate")
    return wiring, trim, width * study.CGG_F_PER_M
