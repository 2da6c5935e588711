"""Liberty function strings (`A & !B`, `(A+B)'`, `A^B`): parsed, their variables, evaluated."""
from __future__ import annotations

import re

from silink.errors import SilinkError


# ---------------------------------------------------------------- Liberty boolean functions

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text: str) -> list:
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        elif m.group(3).strip():
            out.append(("op", m.group(3)))
    return out


def parse_function(text: str):
    """A Liberty function string -> callable(dict name -> 0/1) -> 0/1.

    Operators: ! and postfix ' (not), ^ (xor), & * and juxtaposition (and), | + (or), in that
    order of precedence; parentheses; constants 0 and 1."""
    toks = _tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take():
        t = peek()
        pos[0] += 1
        return t

    def primary():
        kind, v = take()
        if kind == "op" and v == "!":
            f = primary()
            node = lambda e, f=f: 1 - f(e)
        elif kind == "op" and v == "(":
            node = orexpr()
            if take() != ("op", ")"):
                raise SilinkError(f"function '{text}': missing )")
        elif kind == "id":
            node = lambda e, v=v: _var(e, v, text)
        elif kind == "const":
            node = lambda e, v=v: v
        else:
            raise SilinkError(f"function '{text}': unexpected {v!r}")
        while peek() == ("op", "'"):
            take()
            node = lambda e, f=node: 1 - f(e)
        return node

    def xorexpr():
        node = primary()
        while peek() == ("op", "^"):
            take()
            r = primary()
            node = lambda e, a=node, b=r: a(e) ^ b(e)
        return node

    def andexpr():
        node = xorexpr()
        while True:
            k, v = peek()
            if k == "op" and v in "&*":
                take()
            elif not (k in ("id", "const") or (k == "op" and v in "!(")):
                return node
            r = xorexpr()
            node = lambda e, a=node, b=r: a(e) & b(e)

    def orexpr():
        node = andexpr()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            r = andexpr()
            node = lambda e, a=node, b=r: a(e) | b(e)
        return node

    node = orexpr()
    if pos[0] != len(toks):
        raise SilinkError(f"function '{text}': cannot read from token {pos[0]}")
    return node


def _var(env: dict, name: str, text: str) -> int:
    if name not in env:
        raise SilinkError(f"function '{text}': no value for '{name}'")
    return int(env[name])


def function_vars(text: str) -> set:
    return {v for k, v in _tokens(text) if k == "id"}


def evaluate(text: str, env: dict) -> int:
    return parse_function(text)(env)
