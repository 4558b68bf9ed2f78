import dataclasses
import re
from pathlib import Path

from .units import OHM, PF


class TechError(Exception):
    """A LEF that is missing or garbled, or a layer that it lacks or does not describe."""


@dataclasses.dataclass(frozen=True)
class Layer:
    """A layer's statements as read: type, default width (um) and its R and C statements, or None."""

    name: str
    kind: str
    width: float
    rpersq: float
    cpersqdist: float
    edge: float
    resistance: float


# The kit's files give no temperature coefficient for metal, so R and C are the same at every corner.
@dataclasses.dataclass(frozen=True)
class Tech:
    """The layers of one technology LEF, with its capacitance (F) and resistance (ohm) units."""

    path: Path
    layers: dict
    cap_unit: float
    res_unit: float

    def _layer(self, name, kind):
        layer = self.layers.get(name)
        if layer is None:
            raise TechError(f"{self.path}: no layer {name}")
        if layer.kind != kind:
            raise TechError(f"{self.path}: layer {name} is {layer.kind}, not {kind}")
        return layer

    def r_per_um(self, name, width=None):
        """Wire resistance of a routing layer in ohm/um, at its default width or at width (um): RPERSQ / width."""
        layer = self._layer(name, "ROUTING")
        if layer.rpersq is None:
            raise TechError(f"{self.path}: layer {name} has no RESISTANCE RPERSQ")
        return layer.rpersq * self.res_unit / self._width(layer, width)

    def c_per_um(self, name, width=None):
        """Wire capacitance of a routing layer in F/um: CPERSQDIST x width + 2 x EDGECAPACITANCE."""
        layer = self._layer(name, "ROUTING")
        if layer.cpersqdist is None:
            raise TechError(f"{self.path}: layer {name} has no CAPACITANCE CPERSQDIST")
        if layer.edge is None:
            raise TechError(f"{self.path}: layer {name} has no EDGECAPACITANCE")
        return (layer.cpersqdist * self._width(layer, width) + 2 * layer.edge) * self.cap_unit

    def via_r(self, name):
        """Resistance of one cut of a cut layer, in ohm."""
        layer = self._layer(name, "CUT")
        if layer.resistance is None:
            raise TechError(f"{self.path}: cut layer {name} has no RESISTANCE")
        return layer.resistance * self.res_unit

    def wire(self, name, length_um, width=None):
        """(R in ohm, C in F) of a straight wire of length_um on a routing layer."""
        if length_um < 0:
            raise TechError(f"a wire on {name} of negative length {length_um} um")
        return self.r_per_um(name, width) * length_um, self.c_per_um(name, width) * length_um

    def _width(self, layer, width):
        chosen = layer.width if width is None else width
        if chosen is None or chosen <= 0:
            raise TechError(f"{self.path}: layer {layer.name} has no usable WIDTH")
        return chosen


# READING

NUMBER = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


def _statement(body, pattern):
    match = re.search(r"^\s*" + pattern + r"\s*;", body, re.M)
    return float(match[1]) if match else None


def read_lef(path):
    """The Tech of a technology LEF. A missing file, or one with no UNITS or no LAYER, is a TechError."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TechError(f"{path}: cannot be read: {error.strerror}") from None
    text = re.sub(r"#[^\n]*", "", text)

    # Units
    units = re.search(r"^\s*UNITS\b(.*?)^\s*END\s+UNITS\b", text, re.S | re.M)
    if not units:
        raise TechError(f"{path}: no UNITS block")
    cap = _statement(units[1], r"CAPACITANCE\s+PICOFARADS\s+" + NUMBER)
    res = _statement(units[1], r"RESISTANCE\s+OHMS\s+" + NUMBER)
    # A UNITS number is how many database units make one picofarad or one ohm; the LEF default is 1.
    cap_unit, res_unit = PF / (cap or 1.0), OHM / (res or 1.0)

    # Layers
    layers = {}
    for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        if not kind:
            raise TechError(f"{path}: layer {name} has no TYPE")
        layers[name] = Layer(name, kind[1], _statement(body, r"WIDTH\s+" + NUMBER),
                             _statement(body, r"RESISTANCE\s+RPERSQ\s+" + NUMBER),
                             _statement(body, r"CAPACITANCE\s+CPERSQDIST\s+" + NUMBER),
                             _statement(body, r"EDGECAPACITANCE\s+" + NUMBER),
                             _statement(body, r"RESISTANCE\s+" + NUMBER))
    if not layers:
        raise TechError(f"{path}: no LAYER")
    return Tech(path, layers, cap_unit, res_unit)
