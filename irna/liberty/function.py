# ------------------------------------------------------------------------------------------
# function.py - Liberty function strings and the states that sensitise a pin
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import itertools
import re

from .header import LibertyError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class Function:
    """A Liberty function: ! and ' invert, then ^, then & * or a space, then | +."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", int(constant)))
            elif symbol and not symbol.isspace():
                if symbol not in "!'^&*|+()":
                    raise LibertyError(f"function '{text}': unknown symbol '{symbol}'")
                self.tokens.append(("op", symbol))
        if not self.tokens:
            raise LibertyError("function is empty")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise LibertyError(f"function '{text}': unexpected '{self.tokens[self.position][1]}'")
        self.names = sorted(self.collect(self.tree))

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, symbol: str) -> bool:
        if self.peek() == ("op", symbol):
            self.position += 1
            return True
        return False

    def either(self):
        terms = [self.both()]
        while self.take("|") or self.take("+"):
            terms.append(self.both())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def both(self):
        terms = [self.exclusive()]
        while True:
            if self.take("&") or self.take("*"):
                terms.append(self.exclusive())
                continue
            kind, value = self.peek()
            if kind in ("name", "const") or (kind == "op" and value in "!("):
                terms.append(self.exclusive())
                continue
            break
        return ("and", terms) if len(terms) > 1 else terms[0]

    def exclusive(self):
        terms = [self.inverted()]
        while self.take("^"):
            terms.append(self.inverted())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def inverted(self):
        if self.take("!"):
            return ("not", self.inverted())
        node = self.primary()
        while self.take("'"):
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.peek()
        if kind is None:
            raise LibertyError(f"function '{self.text}' ends early")
        self.position += 1
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            node = self.either()
            if not self.take(")"):
                raise LibertyError(f"function '{self.text}': ')' missing")
            return node
        raise LibertyError(f"function '{self.text}': unexpected '{value}'")

    def collect(self, node) -> set:
        kind, body = node
        if kind == "name":
            return {body}
        if kind == "const":
            return set()
        if kind == "not":
            return self.collect(body)
        return set().union(*(self.collect(term) for term in body))

    def __call__(self, values: dict) -> int:
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values: dict) -> int:
        kind, body = node
        if kind == "name":
            if body not in values:
                raise LibertyError(f"function '{self.text}': no value for {body}")
            return int(bool(values[body]))
        if kind == "const":
            return body
        if kind == "not":
            return 1 - self.evaluate(body, values)
        results = [self.evaluate(term, values) for term in body]
        if kind == "and":
            return int(all(results))
        if kind == "or":
            return int(any(results))
        return sum(results) % 2


def sensitising_states(function: Function, pin: str, inputs: list[str]) -> list[dict]:
    """States of the other inputs in which flipping the pin flips the function."""
    others = [name for name in inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        if function({**state, pin: 0}) != function({**state, pin: 1}):
            states.append(state)
    return states
