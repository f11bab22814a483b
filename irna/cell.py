# ------------------------------------------------------------------------------------------
# cell.py - truth table, function, senses and sensitising states
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import itertools
from dataclasses import dataclass, field


class LogicError(Exception):
    pass


MAX_INPUTS = 5
RAIL_SHARE = 0.10


# ------------------------------------------------------------------------------------------
# Truth table
# ------------------------------------------------------------------------------------------

def vectors(inputs: list[str]) -> list[dict[str, int]]:
    if len(inputs) > MAX_INPUTS:
        raise LogicError(f"{len(inputs)} inputs; the probe handles at most {MAX_INPUTS}")
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def logic_value(vout: float, vdd: float, where: str) -> int:
    if vout <= RAIL_SHARE * vdd:
        return 0
    if vout >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise LogicError(f"{where}: output {vout:.3f} V is not within 10% of a rail")


@dataclass
class Logic:
    inputs: list[str]
    table: dict[tuple, int] = field(default_factory=dict)

    def key(self, vector: dict[str, int]) -> tuple:
        return tuple(vector[pin] for pin in self.inputs)

    def value(self, vector: dict[str, int]) -> int:
        return self.table[self.key(vector)]

    def side_states(self, pin: str) -> list[dict[str, int]]:
        others = [other for other in self.inputs if other != pin]
        return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]

    def sensitising(self, pin: str) -> list[dict[str, int]]:
        return [state for state in self.side_states(pin)
                if self.value({**state, pin: 0}) != self.value({**state, pin: 1})]

    def is_inverting(self, pin: str, state: dict[str, int]) -> bool:
        return self.value({**state, pin: 0}) == 1 and self.value({**state, pin: 1}) == 0

    def sense(self, pin: str) -> str:
        states = self.sensitising(pin)
        if not states:
            raise LogicError(f"pin {pin} never changes the output")
        inverting = {self.is_inverting(pin, state) for state in states}
        if inverting == {True}:
            return "negative_unate"
        if inverting == {False}:
            return "positive_unate"
        return "non_unate"

    def function(self) -> str:
        ones = [key for key, value in self.table.items() if value == 1]
        zeros = [key for key, value in self.table.items() if value == 0]
        direct = sop(ones, self.inputs)
        inverse = f"!({sop(zeros, self.inputs)})"
        if not ones:
            return "0"
        if not zeros:
            return "1"
        return direct if len(direct) <= len(inverse) else inverse


# The empty state of a one-input cell
NO_STATE = "none"


class StateError(ValueError):
    pass


def state_name(state: dict[str, int]) -> str:
    """B0C1 for {'C': 1, 'B': 0}: each side input and its level, in sorted order."""
    return "".join(f"{pin}{value}" for pin, value in sorted(state.items())) or NO_STATE


def parse_state(text: str, pin: str, inputs: list[str]) -> dict[str, int]:
    """A state name back to the levels of the pin's side inputs; it must give each of them
    once, in sorted order, and nothing else."""
    others = sorted(name for name in inputs if name != pin)
    if not isinstance(text, str):
        raise StateError(f"state {text!r} is not text")
    if not others:
        if text != NO_STATE:
            raise StateError(f"state '{text}' of pin {pin}, which has no side input, must be "
                             f"'{NO_STATE}'")
        return {}
    state, missing, rest = state_levels(text, others)
    if missing is not None:
        raise StateError(f"state '{text}' does not give {missing} of pin {pin}'s side "
                         f"inputs {others}, each as PIN0 or PIN1 in that order")
    if rest:
        raise StateError(f"state '{text}' has '{rest}' left after the side inputs {others}")
    return state


def state_levels(text: str, others: list[str]) -> tuple[dict[str, int], str | None, str]:
    """Levels of a state written as PIN0 or PIN1 for each of others, in that order (pin
    names may end in digits, so the order decides): the levels read, the first input that
    the text does not give (None when all are given) and the text left over."""
    found, rest = {}, text
    for name in others:
        if not rest.startswith(name) or rest[len(name):len(name) + 1] not in ("0", "1"):
            return found, name, rest
        found[name] = int(rest[len(name)])
        rest = rest[len(name) + 1:]
    return found, None, rest


# ------------------------------------------------------------------------------------------
# Minimal sum of products (Quine-McCluskey, exact cover by search)
# ------------------------------------------------------------------------------------------

def combine(first: tuple, second: tuple) -> tuple | None:
    difference = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(difference) != 1 or None in (first[difference[0]], second[difference[0]]):
        return None
    merged = list(first)
    merged[difference[0]] = None
    return tuple(merged)


def prime_implicants(minterms: list[tuple]) -> set[tuple]:
    current = set(minterms)
    primes: set[tuple] = set()
    while current:
        used = set()
        following = set()
        for first, second in itertools.combinations(sorted(current, key=str), 2):
            merged = combine(first, second)
            if merged is not None:
                following.add(merged)
                used.update((first, second))
        primes |= current - used
        current = following
    return primes


def covers(implicant: tuple, minterm: tuple) -> bool:
    return all(bit is None or bit == value for bit, value in zip(implicant, minterm))


def term_text(implicant: tuple, inputs: list[str]) -> str:
    literals = [pin if bit else f"!{pin}" for pin, bit in zip(inputs, implicant) if bit is not None]
    return "&".join(literals) if literals else "1"


def sop(minterms: list[tuple], inputs: list[str]) -> str:
    if not minterms:
        return "0"
    primes = sorted(prime_implicants(minterms), key=str)
    best = None
    for size in range(1, len(primes) + 1):
        for chosen in itertools.combinations(primes, size):
            if all(any(covers(term, minterm) for term in chosen) for minterm in minterms):
                cost = sum(sum(bit is not None for bit in term) for term in chosen)
                if best is None or cost < best[0]:
                    best = (cost, chosen)
        if best is not None:
            break
    terms = [term_text(term, inputs) for term in best[1]]
    if len(terms) > 1:
        terms = [f"({term})" if "&" in term else term for term in terms]
    return "|".join(sorted(terms))


def evaluate(function: str, vector: dict[str, int]) -> int:
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expression, {"__builtins__": {}}, dict(vector))))
