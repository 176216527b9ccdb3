"""Values read from the netlist that is simulated, so that the model uses the circuit's own."""

import ast
import operator
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*(?![\w.])", re.I)
OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
       ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Pow: operator.pow}


class NetlistError(Exception):
    """The netlist lacks a value the model needs, or holds one it cannot evaluate."""


def spice_value(text, params):
    """The value of a SPICE number or a {braced} expression of numbers and parameters."""
    body = text.strip()
    if body[:1] in "{'" and body[-1:] in "}'":
        body = body[1:-1]

    def number(match):
        mantissa, exponent, suffix = match[1], match[2] or "", (match[3] or "").lower()
        return repr(float(mantissa + exponent) * SCALE.get(suffix, 1.0))

    expression = NUMBER.sub(number, body)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the value {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise NetlistError(f"the value {text!r} uses {node.id}, which no corner parameter gives")
            return float(params[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPS:
            return OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPS:
            return OPS[type(node.op)](walk(node.operand))
        raise NetlistError(f"cannot evaluate the value {text!r}")

    return walk(tree)


def subcircuit(text, name):
    """The element lines of .subckt NAME, continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends", joined)
    if not match:
        raise NetlistError(f"the netlist has no .subckt {name}")
    return [line.split(";")[0].strip() for line in match[1].split("\n") if line.strip() and not line.lstrip().startswith("*")]


def element_value(text, cell, element, params):
    """The value of one R or C element of a subcircuit, at the corner's parameters."""
    for line in subcircuit(text, cell):
        words = re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)
        if words and words[0].lower() == element.lower():
            if len(words) < 4:
                raise NetlistError(f"{cell}.{element} has no value: {line!r}")
            return spice_value(words[3], params)
    raise NetlistError(f"the netlist's {cell} has no element {element}")


def loop_filter(text, params):
    """(R1, C1, C2) of the loop filter cell lf."""
    return tuple(element_value(text, "lf", name, params) for name in ("R1", "C1", "C2"))
