import pathlib
import re
from dataclasses import dataclass, field

from pegref.checks.layout import CheckError

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$", re.IGNORECASE)
DEVICE_LETTERS = set("xmqdjrcl")
PARASITIC_LETTERS = set("rcl")


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)  # (name, nodes, model)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def parse(text):
    """Subcircuits by lower-case name; instances outside any subcircuit go under ''."""
    subcircuits = {"": Subcircuit("", [])}
    current = subcircuits[""]
    for number, line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current.name:
                raise CheckError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise CheckError(f"line {number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1], ports)
            subcircuits[tokens[1].lower()] = current
            continue
        if head == ".ends":
            if not current.name:
                raise CheckError(f"line {number}: .ends without .subckt")
            current = subcircuits[""]
            continue
        if head.startswith("."):
            continue
        letter = head[0]
        if letter not in DEVICE_LETTERS:
            raise CheckError(f"line {number}: cannot read {line!r}")
        words = [token for token in tokens[1:] if "=" not in token]
        if letter in PARASITIC_LETTERS and words and NUMBER.match(words[-1]):
            continue
        if len(words) < 2 or NUMBER.match(words[-1]):
            raise CheckError(f"line {number}: cannot read {line!r}")
        current.instances.append((tokens[0], words[:-1], words[-1]))
    if current.name:
        raise CheckError(f".subckt {current.name} has no .ends")
    return subcircuits


def devices(text, cell):
    """Every device under the cell's subcircuit, flattened, with top-level net names."""
    subcircuits = parse(text)
    top = subcircuits.get(cell.lower())
    if top is None:
        raise CheckError(f"the netlist has no subcircuit {cell}")
    found = []

    def walk(subcircuit, nets, prefix, path):
        for name, nodes, model in subcircuit.instances:
            child = subcircuits.get(model.lower()) if name[0] in "xX" else None
            mapped = tuple(nets.get(node, prefix + node) for node in nodes)
            if child is None:
                found.append(Device(prefix + name, model, mapped))
                continue
            if child.name.lower() in path:
                raise CheckError(f"subcircuit {child.name} instantiates itself")
            if len(nodes) != len(child.ports):
                raise CheckError(
                    f"instance {prefix + name} has {len(nodes)} nodes but {child.name} has {len(child.ports)} ports")
            walk(child, dict(zip(child.ports, mapped)), f"{prefix}{name}/", path | {child.name.lower()})

    walk(top, {port: port for port in top.ports}, "", {top.name.lower()})
    if not found:
        raise CheckError(f"subcircuit {cell} in the netlist holds no device")
    return found


def read(path, cell):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {path}: {error}") from None
    return devices(text, cell)
