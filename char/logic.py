"""Liberty function strings: parsing, evaluation and their Verilog form."""

import re

from char.spice import CharError

TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!&|^*+()'])")


def parse(text):
    """A tree of names, 0 and 1, ("!", a) and (operator, a, b). ^ binds tighter than &, and & tighter than |."""
    tokens, at = [], 0
    text = str(text)
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise CharError(f"cannot read the function {text!r} at {text[at:].strip()!r}")
        tokens.append(match[1])
        at = match.end()
    tokens.reverse()

    def peek():
        return tokens[-1] if tokens else ""

    def atom():
        token = tokens.pop() if tokens else ""
        if token == "!":
            return ("!", atom())
        if token == "(":
            value = either()
            if peek() != ")":
                raise CharError(f"cannot read the function {text!r}: a ( is not closed")
            tokens.pop()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            value = token
        else:
            raise CharError(f"cannot read the function {text!r}")
        while peek() == "'":
            tokens.pop()
            value = ("!", value)
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            tokens.pop()
            value = ("^", value, atom())
        return value

    def both():
        value = unequal()
        while peek() in ("&", "*"):
            tokens.pop()
            value = ("&", value, unequal())
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            tokens.pop()
            value = ("|", value, both())
        return value

    if not tokens:
        raise CharError("an empty function")
    tree = either()
    if tokens:
        raise CharError(f"cannot read the function {text!r}: {tokens[-1]!r} is left over")
    return tree


def names(tree):
    if isinstance(tree, tuple):
        return sorted(set().union(*(names(part) for part in tree[1:])))
    return [tree] if isinstance(tree, str) else []


def evaluate(tree, levels):
    if isinstance(tree, tuple):
        parts = [evaluate(part, levels) for part in tree[1:]]
        if tree[0] == "!":
            return 1 - parts[0]
        return {"&": min(parts), "|": max(parts), "^": sum(parts) % 2}[tree[0]]
    if isinstance(tree, str):
        if tree not in levels:
            raise CharError(f"the function names {tree}, which is no input of the cell")
        return levels[tree]
    return tree


def verilog(tree):
    """The same expression in Verilog, with every operation in brackets."""
    if isinstance(tree, tuple):
        if tree[0] == "!":
            return f"~{verilog(tree[1])}"
        return f"({verilog(tree[1])} {tree[0]} {verilog(tree[2])})"
    return tree if isinstance(tree, str) else f"1'b{tree}"
