# ------------------------------------------------------------------------------
# logic.py   cell functions as trees, levels and Liberty text
# ------------------------------------------------------------------------------
"""Boolean functions of seven_carry/functions.py, read with Verilog precedence.

Unary ~ binds tightest, then &, then ^, then |. Liberty readers rank ^ above &,
so the Liberty text is written with every operation in parentheses.
"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z0-9_]*)|([~&|^()]))")
BINARY = ("|", "^", "&")


class LogicError(Exception):
    """A function that cannot be read."""


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def _tokens(text):
    found, position = [], 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text[position:].strip()}' in '{text}'")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


def parse(text):
    """Tree of a function: a name, 0, 1, ("~", a) or (operator, a, b)."""
    tokens = _tokens(text)
    if not tokens:
        raise LogicError("the function is empty")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def atom():
        token = take() if peek() is not None else None
        if token == "~":
            return ("~", atom())
        if token == "(":
            inner = level(0)
            if peek() != ")":
                raise LogicError(f"unbalanced parentheses in '{text}'")
            take()
            return inner
        if token in ("1'b0", "1'b1"):
            return int(token[-1])
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            return token
        raise LogicError(f"unexpected '{token}' in '{text}'")

    def level(rank):
        if rank == len(BINARY):
            return atom()
        tree = level(rank + 1)
        while peek() == BINARY[rank]:
            take()
            tree = (BINARY[rank], tree, level(rank + 1))
        return tree

    tree = level(0)
    if position != len(tokens):
        raise LogicError(f"unexpected '{tokens[position]}' in '{text}'")
    return tree


# ------------------------------------------------------------------------------
# Use of a tree
# ------------------------------------------------------------------------------

def names(tree):
    if isinstance(tree, tuple):
        return sorted(set().union(*(names(part) for part in tree[1:])))
    return [tree] if isinstance(tree, str) else []


def evaluate(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        if tree not in levels:
            raise LogicError(f"no level given for {tree}")
        return levels[tree]
    parts = [evaluate(part, levels) for part in tree[1:]]
    if tree[0] == "~":
        return 1 - parts[0]
    return {"&": parts[0] & parts[1], "|": parts[0] | parts[1], "^": parts[0] ^ parts[1]}[tree[0]]


def liberty(tree, top=True):
    """Liberty function text, each operation in its own parentheses."""
    if isinstance(tree, int):
        return str(tree)
    if isinstance(tree, str):
        return tree
    if tree[0] == "~":
        return f"!{liberty(tree[1], False)}"
    text = f"{liberty(tree[1], False)}{tree[0]}{liberty(tree[2], False)}"
    return text if top else f"({text})"


def condition(levels):
    """Liberty when text of a set of input levels, e.g. A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def sdf_condition(levels):
    return " && ".join(f"{name} == 1'b{level}" for name, level in levels.items())


def vectors(inputs):
    """Every input state, as {name: level}, in counting order."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
