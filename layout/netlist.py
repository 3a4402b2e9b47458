"""Subcircuits of a SPICE netlist as the layout scripts need them: ports, devices and sizes."""

import re
from typing import NamedTuple

# SPICE scale factors; meg comes before m, which is milli
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?", re.IGNORECASE)
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpf])?)|(?P<name>[a-z_]\w*)|(?P<operator>[-+*/()]))", re.IGNORECASE)

# sizes given in micrometres; the others are counts
LENGTHS = {"w", "l"}


class NetlistError(RuntimeError):
    pass


class Device(NamedTuple):
    model: str
    nodes: list
    sizes: dict


class Subckt(NamedTuple):
    name: str
    ports: list
    params: dict
    devices: dict


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def number(text):
    """A SPICE number with its scale factor.

    SPICE would ignore letters after the factor (10uF), but a size with a unit is refused here, since
    a slip such as 0.5q would otherwise read as 0.5 metres.
    """
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[match.group(3).lower()] if match.group(3) else 1.0
    return float(match.group(1) + (match.group(2) or "")) * scale


def evaluate(text, params):
    """Value of a number or a braced expression of numbers, parameters, + - * / and brackets."""
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)
    tokens = []
    body, position = text[1:-1], 0
    while body[position:].strip():
        match = TOKEN.match(body, position)
        if match is None:
            raise NetlistError(f"cannot read {text}")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    tokens.append(("end", ""))
    index = 0

    def take(*operators):
        nonlocal index
        kind, value = tokens[index]
        if kind == "operator" and value in operators:
            index += 1
            return value
        return None

    def sum_of():
        value = product()
        while operator := take("+", "-"):
            value = value + product() if operator == "+" else value - product()
        return value

    def product():
        value = factor()
        while operator := take("*", "/"):
            right = factor()
            if operator == "/" and right == 0:
                raise NetlistError(f"{text} divides by zero")
            value = value * right if operator == "*" else value / right
        return value

    def factor():
        nonlocal index
        if take("-"):
            return -factor()
        if take("+"):
            return factor()
        if take("("):
            value = sum_of()
            if not take(")"):
                raise NetlistError(f"{text} has an unclosed bracket")
            return value
        kind, value = tokens[index]
        index += 1
        if kind == "number":
            return number(value)
        if kind == "name":
            if value.lower() not in params:
                raise NetlistError(f"{text} uses {value}, which is not a parameter of the subcircuit")
            return params[value.lower()]
        raise NetlistError(f"cannot read {text}")

    value = sum_of()
    if tokens[index][0] != "end":
        raise NetlistError(f"cannot read {text}")
    return value


def size(key, text, params):
    """A size in micrometres for w and l and as a plain value otherwise."""
    value = evaluate(text, params)
    # Rounded to a femtometre, so that 0.13u reads as exactly 0.13 and not 0.13 plus a float error.
    return round(value * 1e6, 9) if key in LENGTHS else value


def read_subckt(path, name, overrides=None):
    """The subcircuit name of the netlist at path, its parameters set from overrides where given."""
    lines = logical_lines(path.read_text())
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name.lower()), None)
    if start is None:
        raise NetlistError(f"{path} has no subcircuit {name}")

    header = [word for word in lines[start].split()[2:] if word.lower() != "params:"]
    ports = [word for word in header if "=" not in word]
    params = {}
    for key, text in (word.split("=", 1) for word in header if "=" in word):
        params[key.lower()] = evaluate(text, params)
    for key, value in (overrides or {}).items():
        params[key.lower()] = value

    devices = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower().startswith(".ends"):
            return Subckt(lines[start].split()[1], ports, params, devices)
        if words[0].startswith("."):
            raise NetlistError(f"{path}: {words[0]} inside subcircuit {name}")
        if words[0][0].upper() not in "XM":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"{path}: {words[0]} has no model")
        sizes = {}
        for key, text in (word.split("=", 1) for word in words[1:] if "=" in word):
            try:
                sizes[key.lower()] = size(key.lower(), text, params)
            except NetlistError as error:
                raise NetlistError(f"{path}: {words[0]} has a size {key}={text} that cannot be read ({error})") from None
        if words[0] in devices:
            raise NetlistError(f"{path}: {words[0]} appears twice in {name}")
        devices[words[0]] = Device(positional[-1], positional[:-1], sizes)
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")
