import dataclasses
import re
from pathlib import Path


class VerilogError(Exception):
    """A structural Verilog file that cannot be read as Cerise reads it."""


@dataclasses.dataclass
class Netlist:
    """One flat module: ports {name: direction}, instances {instance: (cell, {pin: net, or 0 or 1 for a tie})}."""

    module: str
    ports: dict
    instances: dict

    def ties(self):
        """{instance: {pin: 0 or 1}} of every pin tied to a constant."""
        return {instance: {pin: value for pin, value in pins.items() if value in (0, 1) and not isinstance(value, str)}
                for instance, (_, pins) in self.instances.items()}


# READING

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({NAME})\s+(?:#\s*\(.*?\)\s*)?({NAME})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({NAME})\s*\(\s*([^()]*?)\s*\)")
CONSTANT = re.compile(r"^1'b([01])$")


def _name(text):
    """An identifier as SPEF and OpenSTA report it: an escaped one without its backslash."""
    return text[1:] if text.startswith("\\") else text


def _strip(text):
    """The text with its comments blanked, keeping line breaks so that line numbers stand."""
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match[0]), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read(path):
    """The one module of a flat structural Verilog file. Errors name the file and line."""
    path = Path(path)
    try:
        text = _strip(path.read_text())
    except OSError as error:
        raise VerilogError(f"{path}: cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise VerilogError(f"{path}: is not text") from None
    module, ports, instances, ended = None, {}, {}, False
    line = 1
    for statement in text.split(";"):
        # Lines counted statement by statement: the line where this one's text begins.
        start = line + statement.count("\n", 0, len(statement) - len(statement.lstrip()))
        line += statement.count("\n")
        body = statement.strip()
        if not body:
            continue
        where = f"{path}:{start}"
        words = body.split()
        # Module and its end
        if words[0] == "endmodule" and len(words) > 1 and words[1] == "module":
            raise VerilogError(f"{where}: a second module; Cerise reads one flat module")
        if words[0] == "endmodule":
            ended = True
            continue
        if words[0] == "module":
            if module is not None:
                raise VerilogError(f"{where}: a second module; Cerise reads one flat module")
            match = re.match(rf"module\s+({NAME})", body)
            if not match:
                raise VerilogError(f"{where}: garbled module line {body[:60]!r}")
            module = _name(match[1])
            continue
        if module is None or ended:
            raise VerilogError(f"{where}: {words[0]} outside a module")
        # Declarations
        if words[0] in DIRECTIONS:
            # A bus is its bits, name[k], as SPEF names them; an escaped name keeps its brackets.
            rest = body[len(words[0]):]
            bus = re.search(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", rest)
            bits = [""]
            if bus:
                first, last = int(bus[1]), int(bus[2])
                bits = [f"[{k}]" for k in range(first, last + (1 if last >= first else -1), 1 if last >= first else -1)]
                rest = rest[:bus.start()] + " " + rest[bus.end():]
            for name in re.findall(r"\\\S+|[^\s,]+", rest):
                if name not in ("wire", "reg"):
                    ports.update({_name(name) + bit: DIRECTIONS[words[0]] for bit in bits})
            continue
        if words[0] in ("wire", "supply0", "supply1"):
            continue
        if words[0] == "assign":
            raise VerilogError(f"{where}: assign is not read; give a netlist of cell instances")
        # Instances
        match = INSTANCE.match(body)
        if not match:
            raise VerilogError(f"{where}: cannot read {' '.join(words)[:60]!r}")
        cell, instance, inside = _name(match[1]), _name(match[2]), match[3]
        if instance in instances:
            raise VerilogError(f"{where}: instance {instance} is declared again")
        pins = {}
        for pin, value in CONNECTION.findall(inside):
            constant = CONSTANT.match(value)
            pins[_name(pin)] = int(constant[1]) if constant else _name(value) if value else None
        if CONNECTION.sub("", inside).replace(",", "").strip():
            raise VerilogError(f"{where}: instance {instance} has a connection that is not .PIN(NET)")
        instances[instance] = (cell, pins)
    if module is None:
        raise VerilogError(f"{path}: no module")
    if not ended:
        raise VerilogError(f"{path}: module {module} has no endmodule")
    return Netlist(module, ports, instances)
