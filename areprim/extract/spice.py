# ======================================================================
# spice.py               Reading and writing the extraction's SPICE lines
# ======================================================================

import re
from dataclasses import dataclass, field

ORIGIN       = "areprim.extract"
SPIRAL_MODEL = "inductor2"


class ExtractError(RuntimeError):
    """A step of the extraction can't run or can't be trusted."""


# ----------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------

@dataclass
class Element:
    name:   str
    nodes:  list
    model:  str
    params: list = field(default_factory=list)
    value:  str = ""


@dataclass
class Subckt:
    name:     str
    ports:    list
    elements: list = field(default_factory=list)


def logical_lines(text, source):
    """Join continuation lines, dropping comments and blank lines."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


PARAM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def split_params(tokens, source, number):
    """Positional tokens and key=value pairs of one element line."""
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, params = [], []
    for token in joined.split():
        if "=" in token:
            match = PARAM.match(token)
            if not match:
                raise ExtractError(f"{source}:{number}: unreadable parameter {token!r}")
            params.append((match.group(1), match.group(2)))
        elif params:
            raise ExtractError(f"{source}:{number}: {token!r} after the parameters")
        else:
            positional.append(token)
    return positional, params


def parse_element(number, line, source):
    tokens = line.split()
    kind = tokens[0][0].upper()
    positional, params = split_params(tokens[1:], source, number)
    if kind == "X":
        if len(positional) < 2:
            raise ExtractError(f"{source}:{number}: instance with no nodes or subcircuit")
        return Element(tokens[0], positional[:-1], positional[-1], params)
    if kind in ("C", "R"):
        if len(positional) != 3:
            raise ExtractError(f"{source}:{number}: {kind} element needs two nodes and a value")
        return Element(tokens[0], positional[:2], kind, params, positional[2])
    raise ExtractError(f"{source}:{number}: unparsed line {line!r}")


def read_spice(text, source):
    """Every subcircuit of a SPICE file, by name."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, source):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"{source}:{number}: .subckt inside {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise ExtractError(f"{source}:{number}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ExtractError(f"{source}:{number}: .ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif current is not None and keyword[0] in "xcr":
            current.elements.append(parse_element(number, line, source))
        else:
            raise ExtractError(f"{source}:{number}: unparsed line {line!r}")
    if current is not None:
        raise ExtractError(f"{source}: subcircuit {current.name} has no .ends")
    return subckts


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 5.84f or '0.00001' as a float."""
    value = text.strip("'\"")
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                     value, re.I)
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ----------------------------------------------------------------------
# Schematic inductors
# ----------------------------------------------------------------------

@dataclass
class Inductor:
    name:   str
    p:      str
    m:      str
    sub:    str
    params: list


def flat_name(path, name):
    return "_".join(path + [name])


def schematic_inductors(subckts, top):
    """Every inductor2 instance under the top cell, on flat net names."""
    found = []

    def walk(subckt, mapping, path, depth):
        if depth > 64:
            raise ExtractError(f"schematic hierarchy under {top} does not end")
        for element in subckt.elements:
            if element.name[0] not in "xX":
                continue
            nodes = [mapping.get(node, flat_name(path, node)) for node in element.nodes]
            if element.model == SPIRAL_MODEL:
                if len(nodes) != 3:
                    raise ExtractError(f"{element.name}: {SPIRAL_MODEL} needs ports p m sub")
                found.append(Inductor(flat_name(path, element.name), *nodes,
                                      element.params))
            elif element.model in subckts:
                child = subckts[element.model]
                if len(child.ports) != len(nodes):
                    raise ExtractError(f"{element.name}: {len(nodes)} nodes for "
                                       f"{len(child.ports)} ports of {child.name}")
                walk(child, dict(zip(child.ports, nodes)), path + [element.name], depth + 1)

    walk(subckts[top], {port: port for port in subckts[top].ports}, [], 0)
    return found


# ----------------------------------------------------------------------
# SPICE writing
# ----------------------------------------------------------------------

def node_name(node):
    return node.replace("/", "_")

def element_line(element, rename):
    name = node_name(element.name)
    nodes = " ".join(rename[node] for node in element.nodes)
    if element.model in ("C", "R"):
        tail = element.value
    else:
        tail = element.model
    params = " ".join(f"{key}={value}" for key, value in element.params)
    return " ".join(part for part in (name, nodes, tail, params) if part)


def format_farad(value):
    return f"{value * 1e15:.6g}f"


def format_ohm(value):
    return f"{value:.6g}"
