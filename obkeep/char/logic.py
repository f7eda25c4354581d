# Boolean functions of cell.toml

import re

from . import CharError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!~&*|+^()]))")
OPERATORS = {"|": "or", "+": "or", "^": "xor", "&": "and", "*": "and"}
BINDING = ("or", "xor", "and")


def parse(text):
    """A tree of ("pin", name), ("const", level), ("not", a) and (operator, a, b)."""
    tokens, at = [], 0
    text = text.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise CharError(f"cannot read the function {text!r} at {text[at:].strip()[:10]!r}")
        tokens.append(match.group(1) and ("pin", match.group(1)) or match.group(2) and ("const", int(match.group(2))) or ("op", match.group(3)))
        at = match.end()
    tree, rest = _level(tokens, 0, text)
    if rest:
        raise CharError(f"cannot read the function {text!r}: {rest[0][1]!r} is left over")
    return tree


def _level(tokens, depth, text):
    if depth == len(BINDING):
        return _unary(tokens, text)
    tree, tokens = _level(tokens, depth + 1, text)
    while tokens and tokens[0][0] == "op" and OPERATORS.get(tokens[0][1]) == BINDING[depth]:
        right, tokens = _level(tokens[1:], depth + 1, text)
        tree = (BINDING[depth], tree, right)
    return tree, tokens


def _unary(tokens, text):
    if not tokens:
        raise CharError(f"the function {text!r} ends too early")
    kind, value = tokens[0]
    if kind in ("pin", "const"):
        return tokens[0], tokens[1:]
    if value in "!~":
        tree, rest = _unary(tokens[1:], text)
        return ("not", tree), rest
    if value == "(":
        tree, rest = _level(tokens[1:], 0, text)
        if not rest or rest[0] != ("op", ")"):
            raise CharError(f"the function {text!r} has an unclosed parenthesis")
        return tree, rest[1:]
    raise CharError(f"cannot read the function {text!r} at {value!r}")


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise CharError(f"the function names {tree[1]}, which is no input of the cell")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(part) for part in tree[1:]))
