"""Simulation corners of dlc6: the locked ones, and any section of the kit's MOS corner library."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dlc6.limits.toml"
MODEL = ROOT / "models" / "inductor.spice"

# KIT SECTIONS
MOS_SECTION = re.compile(r"^\.lib\s+mos_(tt|ss|ff|sf|fs)\s*$", re.IGNORECASE | re.MULTILINE)
PASSIVE_SECTION = re.compile(r"^\.lib\s+(?:res|cap)_(typ|bcs|wcs)\s*$", re.IGNORECASE | re.MULTILINE)
MAX_VDS = re.compile(r"Maximum drain-source voltage:\s*([0-9.]+)")
DIODE = {"ss": "ss", "ff": "ff"}          # the kit has no sf or fs diode section

# The Process Specification (section 1.2, Process Control) gives every temperature coefficient for
# -40 C < T < 125 C, and signoff's own corners reach both ends, so both ends are allowed.
TEMP_RANGE_C = (-40.0, 125.0)

# DEFAULTS FOR A KIT SECTION
NOMINAL_VDD = kit.VDD_NOMINAL
NOMINAL_TEMP_C = 27.0


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str            # tt ss ff sf fs
    res: str                # typ bcs wcs
    cap: str
    vdd: float
    temp: float
    params: tuple = ()      # (name, value) pairs, such as the TopMetal sheet resistances

    def header(self, seed=1, pdk_root=None, model=MODEL):
        """The ngspice header of the corner, line for line as signoff writes it."""
        models = models_folder(pdk_root)
        lines = [f"* {self.name}",
                 f".lib {models}/cornerMOSlv.lib mos_{self.process}",
                 f".lib {models}/cornerMOShv.lib mos_{self.process}",
                 f".lib {models}/cornerRES.lib res_{self.res}",
                 f".lib {models}/cornerCAP.lib cap_{self.cap}",
                 f".lib {models}/cornerHBT.lib hbt_typ",
                 f".lib {models}/cornerDIO.lib dio_{DIODE.get(self.process, 'tt')}",
                 f".include {models}/sg13g2_bondpad.lib",
                 f".option seed={seed} ",
                 f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params]
        lines.append(f'.include "{model}"')
        return "\n".join(lines) + "\n"

    def environment(self, seed=1):
        """What signoff sets for a command bench at this corner, apart from the run's files."""
        values = {"SIGNOFF_CORNER": self.name, "SIGNOFF_PROCESS": self.process, "SIGNOFF_VDD": f"{self.vdd:g}",
                  "SIGNOFF_TEMP": f"{self.temp:g}", "SIGNOFF_SEED": str(seed)}
        values.update({f"SIGNOFF_{name.upper()}": f"{value:g}" for name, value in self.params})
        return values


# KIT

def models_folder(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root) / kit.NAME / "libs.tech" / "ngspice" / "models"


def _library(name, pdk_root=None):
    path = models_folder(pdk_root) / name
    try:
        return path.read_text()
    except OSError as error:
        raise CornerError(f"the kit's {path} cannot be read: {error.strerror}") from None


def mos_sections(pdk_root=None):
    """The process sections of the kit's cornerMOSlv, without its mismatch and statistical ones."""
    found = sorted({match.lower() for match in MOS_SECTION.findall(_library("cornerMOSlv.lib", pdk_root))})
    if not found:
        raise CornerError("the kit's cornerMOSlv.lib holds no mos_ section")
    return tuple(f"mos_{process}" for process in found)


def passive_corners(pdk_root=None):
    """Corners that both cornerRES and cornerCAP offer."""
    res = set(PASSIVE_SECTION.findall(_library("cornerRES.lib", pdk_root)))
    cap = set(PASSIVE_SECTION.findall(_library("cornerCAP.lib", pdk_root)))
    both = sorted(res & cap)
    if not both:
        raise CornerError("the kit's cornerRES.lib and cornerCAP.lib share no corner")
    return tuple(both)


def vdd_range(pdk_root=None):
    """Supplies that the low-voltage models are stated for: above 0 V up to their maximum drain-source voltage."""
    match = MAX_VDS.search(_library("cornerMOSlv.lib", pdk_root))
    if not match:
        raise CornerError("the kit's cornerMOSlv.lib states no maximum drain-source voltage")
    return 0.0, float(match.group(1))


# LOCKED CORNERS

def locked(path=LIMITS):
    """The specification's corners, by name, in their order in the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CornerError(f"corner table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"corner table {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            params = tuple((name, float(value)) for name, value in entry.get("params", {}).items())
            found[entry["name"]] = Corner(entry["name"], entry["process"], entry.get("res", "typ"),
                                          entry.get("cap", "typ"), float(entry["vdd"]), float(entry["temp"]), params)
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner table {path}: a corner lacks or garbles {error}") from None
    if not found:
        raise CornerError(f"corner table {path} holds no corner")
    return found


def sheet_resistance(res, path=LIMITS):
    """The TopMetal sheet resistances that the locked corners pair with a resistor corner."""
    seen = {corner.params for corner in locked(path).values() if corner.res == res}
    if len(seen) != 1:
        raise CornerError(f"the locked corners give {len(seen)} sets of TopMetal sheet resistance for res {res}")
    return seen.pop()


# RESOLUTION

def _number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CornerError(f"{name} {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CornerError(f"{name} {text!r} is not a finite number")
    return value


def resolve(name, res=None, cap=None, vdd=None, temp=None, path=LIMITS, pdk_root=None):
    """The corner that a name and its overrides give, or one line that says what is allowed.

    A locked corner keeps what RES, CAP, VDD and TEMP leave alone; a kit section starts from typical
    resistors and capacitors, 1.2 V and 27 C. A new resistor corner brings its own TopMetal sheet resistance.
    """
    table = locked(path)
    sections = mos_sections(pdk_root)
    if name in table:
        base = table[name]
    elif name in sections:
        base = Corner(name, name.removeprefix("mos_"), "typ", "typ", NOMINAL_VDD, NOMINAL_TEMP_C,
                      sheet_resistance("typ", path))
    else:
        raise CornerError(f"unknown corner {name!r}; allowed: {', '.join(list(table) + list(sections))}")

    passives = passive_corners(pdk_root)
    for label, value in (("RES", res), ("CAP", cap)):
        if value is not None and value not in passives:
            raise CornerError(f"{label} {value!r} is not a corner of the kit; allowed: {', '.join(passives)}")

    low, high = vdd_range(pdk_root)
    supply = base.vdd if vdd is None else _number(vdd, "VDD")
    if not low < supply <= high:
        raise CornerError(f"VDD {supply:g} V lies outside what the kit's models are stated for; "
                          f"allowed: above {low:g} V up to {high:g} V")
    lowest, highest = TEMP_RANGE_C
    temperature = base.temp if temp is None else _number(temp, "TEMP")
    if not lowest <= temperature <= highest:
        raise CornerError(f"TEMP {temperature:g} C lies outside what the kit's models are stated for; "
                          f"allowed: {lowest:g} to {highest:g} C")

    label = base.name
    if res is not None and res != base.res:
        label += f"_res_{res}"
    if cap is not None and cap != base.cap:
        label += f"_cap_{cap}"
    if supply != base.vdd:
        label += f"_{supply:g}v"
    if temperature != base.temp:
        label += f"_{temperature:g}c"
    params = base.params if res is None or res == base.res else sheet_resistance(res, path)
    return Corner(label, base.process, res or base.res, cap or base.cap, supply, temperature, params)
