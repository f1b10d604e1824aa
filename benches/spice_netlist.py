"""Subcircuits of the cell netlists, their parameters and values"""

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

# ngspice's scale suffixes; 'm' is milli and 'meg' mega
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"(?i)(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?(?![\w.])")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    fields: list
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)
    where: str = ""


def number(text):
    """A plain SPICE number with an optional scale suffix ('20n', '1meg', '4'); anything else raises"""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    mantissa, exponent, suffix = found.groups()
    return float(mantissa + (exponent or "")) * SCALES.get((suffix or "").lower(), 1.0)


def evaluate(text, scope):
    """A value as written: a number, or an expression in braces or quotes over the names in scope"""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    elif "{" in text or "}" in text or "'" in text:
        raise NetlistError(f"'{text}' has unbalanced braces or quotes")

    # swap every SPICE number for a plain float before Python reads the expression
    def plain(found):
        return repr(number(found.group(0)))

    expression = NUMBER.sub(plain, text)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise NetlistError(f"'{text}' is not an expression") from None
    value = _value(tree.body, scope, text)
    if not math.isfinite(value):
        raise NetlistError(f"'{text}' is not finite")
    return value


def _value(node, scope, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, int | float):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in scope:
            raise NetlistError(f"'{text}' uses {node.id}, which has no value here")
        return scope[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        try:
            return OPERATORS[type(node.op)](_value(node.left, scope, text), _value(node.right, scope, text))
        except ZeroDivisionError:
            raise NetlistError(f"'{text}' divides by zero") from None
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub | ast.UAdd):
        sign = -1.0 if isinstance(node.op, ast.USub) else 1.0
        return sign * _value(node.operand, scope, text)
    raise NetlistError(f"'{text}' is not an expression of numbers and parameters")


def fields_of(line):
    """The fields of a line, a {...} or '...' group kept whole, with spaces around '=' closed up"""
    fields, current, depth, quoted = [], "", 0, False
    for character in re.sub(r"\s*=\s*", "=", line):
        if character == "'":
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if depth or quoted:
        raise NetlistError(f"unbalanced braces or quotes in '{line.strip()}'")
    return fields + [current] if current else fields


def logical_lines(text, source):
    """Lines with comments dropped and '+' continuations joined, each with its file and line number"""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|^\$|\s;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + line.lstrip()[1:], lines[-1][1])
        else:
            lines.append((line.strip(), f"{source}:{number_}"))
    return lines


def assignments(fields, where):
    """name=value fields as a dict of lower-case names to the text of their values"""
    found = {}
    for item in fields:
        if "=" not in item:
            raise NetlistError(f"{where}: '{item}' stands where a name=value belongs")
        key, _, value = item.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: '{item}' has no name or no value")
        found[key.lower()] = value
    return found


def read_cells(paths):
    """Every subcircuit of the files, by lower-case name"""
    cells = {}
    for path in paths:
        path = Path(path)
        current = None
        for line, where in logical_lines(path.read_text(), path.name):
            fields = fields_of(line)
            head = fields[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                if len(fields) < 2:
                    raise NetlistError(f"{where}: .subckt with no name")
                ports = [item for item in fields[2:] if "=" not in item]
                defaults = assignments([item for item in fields[2:] if "=" in item], where)
                current = Subcircuit(fields[1].lower(), ports, defaults, where=where)
                if current.name in cells:
                    raise NetlistError(f"{where}: {current.name} defined twice")
                cells[current.name] = current
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                current = None
            elif head.startswith("."):
                raise NetlistError(f"{where}: '{fields[0]}' is not read in a cell netlist")
            elif current is None:
                raise NetlistError(f"{where}: element {fields[0]} outside a subcircuit")
            else:
                current.elements.append(Element(fields[0], fields, where))
        if current is not None:
            raise NetlistError(f"{path.name}: {current.name} has no .ends")
    return cells
