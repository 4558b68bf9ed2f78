import dataclasses
import math
import os
import re
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
# The corners and the cells are the specification's, read from its locked limits file.
LIMITS = ROOT / "signoff" / "cerise.limits.toml"
# Kit Liberty files by process: sg13g2_stdcell_<prefix>_<supply>V_<temperature>.lib
LIBERTY_PREFIX = {"tt": "typ", "ff": "fast", "ss": "slow"}


class KitError(Exception):
    """A kit, corner or kit file that is not there."""


# KIT

@dataclasses.dataclass(frozen=True)
class Corner:
    """One corner: name, process section, supply in V, temperature in C."""

    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        """The cornerMOSlv.lib section of this corner's process."""
        return f"mos_{self.process}"


@dataclasses.dataclass(frozen=True)
class Kit:
    """The installed kit's files. Paths are absolute."""

    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def mos_lib(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def osdi(self):
        return sorted((self.root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))

    @property
    def cell_spice(self):
        return self.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    @property
    def cell_lef(self):
        return self.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

    @property
    def tech_lef(self):
        return self.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

    def liberty(self, stem):
        """The kit's shipped Liberty file of that stem, e.g. typ_1p20V_25C."""
        return self.root / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{stem}.lib"

    def model_lines(self, corner):
        """The deck lines that load the device models of a corner: one section of cornerMOSlv.lib."""
        return f".lib {self.mos_lib} {corner.section}"

    def check(self):
        """Raise KitError naming the first kit file that is missing."""
        for path in (self.mos_lib, self.spiceinit, self.cell_spice, *self.osdi):
            if not path.is_file():
                raise KitError(f"kit {self.name}: missing file {path}")
        if not self.osdi:
            raise KitError(f"kit {self.name}: no compiled device models (*.osdi) under {self.root}")
        return self


def kit(name=KIT, pdk_root=None):
    """The installed kit of that name. Only ihp-sg13g2 is supported; any other name is an error."""
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: Cerise characterises {KIT} only")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {base}")
    return Kit(name, root).check()


# KIT FILE READERS

def netlist_ports(path):
    """{cell: port order} from the kit's SPICE netlist."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1]] = tuple(words[2:])
    return found


def cell_area(lef_path, name):
    """The cell's area in um2 from the kit's cell LEF (SIZE W BY H)."""
    text = lef_path.read_text()
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise KitError(f"{lef_path} has no SIZE for {name}")
    return float(match[1]) * float(match[2])


def kit_liberty(kit, corner):
    """The kit's Liberty of the corner's process and supply; exactly one file must match."""
    if corner.process not in LIBERTY_PREFIX:
        raise KitError(f"corner {corner.name} has process {corner.process!r}; the kit's Liberty files are for "
                       f"{', '.join(LIBERTY_PREFIX)}")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    pattern = kit.liberty(f"{LIBERTY_PREFIX[corner.process]}_{volts}V_*")
    found = sorted(pattern.parent.glob(pattern.name))
    if len(found) != 1:
        raise KitError(f"the kit ships {len(found)} Liberty files for {corner.name} ({corner.process}, {corner.vdd:g} V); "
                       "one is needed")
    return found[0]


# LIMITS FILE

def _limits(path):
    """The limits file as read; a missing or garbled one is a KitError."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"the limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"the limits file {path} cannot be read: {error}") from None


def corners(path=LIMITS):
    """{name: Corner} from the specification's limits file, in its order."""
    data = _limits(path)
    if data.get("kit") != KIT:
        raise KitError(f"the limits file {path} names kit {data.get('kit')!r}, not {KIT}")
    found = {}
    for entry in data.get("corner", []):
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise KitError(f"a corner of {path} has no {error.args[0]}") from None
        for key, value in (("name", name), ("process", process)):
            if not isinstance(value, str) or not value:
                raise KitError(f"the limits file {path}: a corner has {key} {value!r}; it must be a name")
        if name in found:
            raise KitError(f"the limits file {path} names corner {name!r} twice")
        if not finite_number(vdd) or vdd <= 0:
            raise KitError(f"the limits file {path}: corner {name} has vdd {vdd!r}; it must be a positive number of V")
        if not finite_number(temp):
            raise KitError(f"the limits file {path}: corner {name} has temp {temp!r}; it must be a number of C")
        found[name] = Corner(name, process, float(vdd), float(temp))
    if not found:
        raise KitError(f"the limits file {path} names no corner")
    return found


def finite_number(value):
    """True for a finite int or float of TOML; a boolean or a text is no number."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def corner(name, path=LIMITS):
    """The Corner of that name from the limits file; an unknown name is an error that lists the corners."""
    found = corners(path)
    if name not in found:
        raise KitError(f"unknown corner {name!r}; the corners are {', '.join(found)}")
    return found[name]


def cell_names(path=LIMITS):
    """The specification's cells, in its order."""
    data = _limits(path)
    cells = data.get("library", {}).get("cells") if isinstance(data.get("library"), dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise KitError(f"the limits file {path} names no list of cells under [library]")
    return list(cells)
