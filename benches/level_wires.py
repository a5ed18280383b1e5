"""Wire loads of the SPICE levels"""

import ast
import re
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[afpnumkg])?(?![\w.])", re.I)
NAME = re.compile(r"(?<![\w.])[a-z_]\w*", re.I)
SCALED = "wscale"


class LevelError(RuntimeError):
    pass


def joined(path):
    if not path.is_file():
        raise LevelError(f"there is no level {path}")
    return re.sub(r"\n\+", " ", path.read_text())


def parameters(text, path):
    """The .param lines of a level, by name, each value without its braces."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\{([^{}]+)\}\s*", line.strip(), re.I)
        if not match:
            raise LevelError(f"{path}: unreadable parameter line {line.strip()!r}")
        found[match.group(1).lower()] = match.group(2).strip()
    return found


def level_wire(level, element, folder=SPICE):
    """The value of a wire capacitor of a level as a deck expression, the level's parameters written out.

    Every name left in it must be wscale, and it must evaluate to a positive load at wscale 1.
    """
    path = Path(folder) / level
    text = joined(path)
    match = re.search(rf"(?im)^{re.escape(element)}\s+\S+\s+\S+\s+(.*)$", text)
    if not match:
        raise LevelError(f"{path} has no capacitor {element}")
    value = re.fullmatch(r"\{([^{}]+)\}", match.group(1).strip())
    if not value:
        raise LevelError(f"{path}: {element} has no braced value: {match.group(1).strip()!r}")
    known = parameters(text, path)

    # Write out the level's parameters, then check what is left
    def written(name):
        word = name.group(0)
        if word.lower() == SCALED:
            return word
        if word.lower() not in known:
            raise LevelError(f"{path}: {element} uses {word}, which the level does not set")
        return f"({known[word.lower()]})"

    expression = NAME.sub(written, value.group(1).strip())
    if NAME.sub(written, expression) != expression:
        raise LevelError(f"{path}: a parameter of {element} refers to another parameter")
    if farads(expression, 1) <= 0:
        raise LevelError(f"{path}: {element} is not a positive load")
    return expression


def farads(expression, wscale):
    """A deck expression of numbers with SPICE scale suffixes, + - * / and wscale, evaluated."""
    def number(match):
        scale = SCALES[match.group(3).lower()] if match.group(3) else 1.0
        return repr(float(match.group(1) + (match.group(2) or "")) * scale)

    text = NUMBER.sub(number, expression)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise LevelError(f"unreadable load {expression!r}") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.lower() == SCALED:
            return float(wscale)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -evaluate(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = evaluate(node.left), evaluate(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return left / right
        raise LevelError(f"unreadable load {expression!r}")

    try:
        return evaluate(tree)
    except ZeroDivisionError:
        raise LevelError(f"load {expression!r} divides by zero") from None
