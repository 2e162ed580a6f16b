"""A bench deck's step and window times, read from its .param lines, source PWL and tran line."""

import ast
import operator
import re
from decimal import Decimal

from sigtools import crossings

SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[fpnumkg])?(?![\w.])",
                    re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv}


class DeckError(Exception):
    """The deck does not give the time asked for."""


def read_params(text):
    """{name: expression} of every .param line; a later definition replaces an earlier one."""
    params = {}
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.param\s", line):
            body = re.sub(r"(?i)^\s*\.param\s+", "", line)
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", body):
                params[name.lower()] = value.strip("{}'")
    return params


def evaluate(expression, params, seen=()):
    """A number, or an expression of numbers, .params, + - * / and parentheses, in SI units."""
    text = expression.strip().strip("{}'")
    python = NUMBER.sub(lambda m: repr(float(Decimal(m.group(1) + (m.group(2) or "")).scaleb(
        SCALES.get((m.group(3) or "").lower(), 0)))), text)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise DeckError(f"can't read {expression!r} as a number or an expression") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in seen or name not in params:
                raise DeckError(f"{expression!r} uses {node.id}, which no .param defines")
            return evaluate(params[name], params, seen + (name,))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise DeckError(f"can't evaluate {expression!r}")

    return value(tree)


def pwl_points(text, source):
    """[(time, value expression)] of a source's PWL."""
    lines = [line for line in text.splitlines()
             if line.split() and line.split()[0].lower() == source.lower()]
    if len(lines) != 1:
        raise DeckError(f"{len(lines)} lines define the source {source}, not one")
    found = re.search(r"(?i)\bpwl\s*\(([^)]*)\)", lines[0])
    if not found:
        raise DeckError(f"the source {source} has no PWL: {lines[0].strip()!r}")
    tokens = re.findall(r"\{[^}]*\}|'[^']*'|[^\s,]+", found.group(1))
    if len(tokens) < 4 or len(tokens) % 2:
        raise DeckError(f"the PWL of {source} is not pairs of time and value")
    params = read_params(text)
    return [(evaluate(tokens[k], params), tokens[k + 1]) for k in range(0, len(tokens), 2)]


def first_step(text, source):
    """(start, end) in s of the first edge of a source's PWL, where its value first changes."""
    points = pwl_points(text, source)
    params = read_params(text)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if evaluate(v0, params) != evaluate(v1, params):
            if not t1 > t0:
                raise DeckError(f"the PWL of {source} steps back in time at {t0:g} s")
            return t0, t1
    raise DeckError(f"the PWL of {source} never changes its value")


def tran_window(text):
    """(start, stop) in s of the deck's one transient run: from what it saves to its end."""
    found = re.findall(r"(?im)^\s*\.?tran\s+(.*)$", text)
    if len(found) != 1:
        raise DeckError(f"{len(found)} tran lines, not one")
    fields = found[0].split()
    if len(fields) < 2:
        raise DeckError(f"the tran line {found[0]!r} has no stop time")
    params = read_params(text)
    stop = evaluate(fields[1], params)
    start = evaluate(fields[2], params) if len(fields) > 2 else 0.0
    if not stop > start:
        raise DeckError(f"the tran line {found[0]!r} stops before it starts saving")
    return start, stop


def time_from_step(text, source, scale, vin):
    """The record's time axis from the deck's step, in us, and the saved window on that axis.

    The record's input must cross its 50% level within the edge of the deck's PWL, so that a deck
    that was changed after the run, or a record of another deck, fails."""
    start, end = first_step(text, source)
    window_start, window_stop = tran_window(text)
    level = (vin[0] + vin[-1]) / 2
    found = crossings(scale, vin, level)
    if len(found) != 1:
        raise DeckError(f"the record's input crosses its 50% level {len(found)} times, not once")
    if not start <= found[0][0] <= end:
        raise DeckError(f"the record's input steps at {found[0][0] * 1e6:.6g} us, the deck's "
                        f"source {source} from {start * 1e6:.6g} to {end * 1e6:.6g} us")
    return ([(t - start) * 1e6 for t in scale],
            ((window_start - start) * 1e6, (window_stop - start) * 1e6))
