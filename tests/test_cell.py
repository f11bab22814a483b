# ------------------------------------------------------------------------------------------
# test_cell.py - truth tables, functions, senses and sensitising states
# ------------------------------------------------------------------------------------------

import pytest

from irna.cell import LogicError, Logic, evaluate, logic_value, state_name, vectors

VDD = 1.8

CELLS = {
    "nand4": (["A", "B", "C", "D"], lambda v: not (v["A"] and v["B"] and v["C"] and v["D"])),
    "nor3": (["A", "B", "C"], lambda v: not (v["A"] or v["B"] or v["C"])),
    "xnor2": (["A", "B"], lambda v: v["A"] == v["B"]),
    "a221oi": (["A1", "A2", "B1", "B2", "C1"],
               lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]) or v["C1"])),
    "mux2i": (["A0", "A1", "S"], lambda v: not (v["A1"] if v["S"] else v["A0"])),
}

FUNCTIONS = {
    "nand4": "!(A&B&C&D)",
    "nor3": "!A&!B&!C",
    "xnor2": "(!A&!B)|(A&B)",
    "a221oi": "!((A1&A2)|(B1&B2)|C1)",
    "mux2i": "(!A0&!S)|(!A1&S)",
}

SENSES = {
    "nand4": dict.fromkeys("ABCD", "negative_unate"),
    "nor3": dict.fromkeys("ABC", "negative_unate"),
    "xnor2": dict.fromkeys("AB", "non_unate"),
    "a221oi": dict.fromkeys(["A1", "A2", "B1", "B2", "C1"], "negative_unate"),
    "mux2i": {"A0": "negative_unate", "A1": "negative_unate", "S": "non_unate"},
}


def logic_of(name: str) -> Logic:
    inputs, rule = CELLS[name]
    logic = Logic(list(inputs))
    for vector in vectors(inputs):
        logic.table[logic.key(vector)] = int(bool(rule(vector)))
    return logic


def states(*texts: str) -> list[str]:
    return sorted(texts)


# ------------------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_function_string(name):
    assert logic_of(name).function() == FUNCTIONS[name]


@pytest.mark.parametrize("name", CELLS)
def test_function_evaluates_back_to_table(name):
    logic = logic_of(name)
    function = logic.function()
    for vector in vectors(logic.inputs):
        assert evaluate(function, vector) == logic.value(vector), (name, vector)


def test_constant_tables():
    logic = Logic(["A"], {(0,): 1, (1,): 1})
    assert logic.function() == "1"
    logic = Logic(["A"], {(0,): 0, (1,): 0})
    assert logic.function() == "0"


# ------------------------------------------------------------------------------------------
# Senses and sensitising states
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_senses(name):
    logic = logic_of(name)
    assert {pin: logic.sense(pin) for pin in logic.inputs} == SENSES[name]


def test_sensitising_states():
    named = lambda name, pin: sorted(state_name(s) for s in logic_of(name).sensitising(pin))
    assert named("nand4", "A") == ["B1C1D1"]
    assert named("nor3", "B") == ["A0C0"]
    assert named("xnor2", "A") == states("B0", "B1")
    assert named("a221oi", "A1") == states("A21B10B20C10", "A21B10B21C10", "A21B11B20C10")
    pairs = [(0, 0), (0, 1), (1, 0)]
    assert named("a221oi", "C1") == states(*[f"A1{a1}A2{a2}B1{b1}B2{b2}"
                                             for a1, a2 in pairs for b1, b2 in pairs])
    assert named("mux2i", "S") == states("A00A11", "A01A10")
    assert named("mux2i", "A0") == states("A10S0", "A11S0")


def test_mux2i_select_inverts_in_one_state_only():
    logic = logic_of("mux2i")
    assert logic.is_inverting("S", {"A0": 0, "A1": 1})
    assert not logic.is_inverting("S", {"A0": 1, "A1": 0})


def test_pin_without_effect_fails():
    logic = Logic(["A", "B"])
    for vector in vectors(["A", "B"]):
        logic.table[logic.key(vector)] = 1 - vector["A"]
    with pytest.raises(LogicError, match="pin B never changes the output"):
        logic.sense("B")


def test_six_inputs_fail():
    with pytest.raises(LogicError, match="6 inputs"):
        vectors(["A", "B", "C", "D", "E", "F"])


# ------------------------------------------------------------------------------------------
# Output levels
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("vout, value", [(0.18 - 1e-6, 0), (0.0, 0), (1.62 + 1e-6, 1), (VDD, 1)])
def test_logic_value_inside_rail_share(vout, value):
    assert logic_value(vout, VDD, "test") == value


@pytest.mark.parametrize("vout", [0.18 + 1e-6, 1.62 - 1e-6, 0.9])
def test_logic_value_outside_rail_share_fails(vout):
    with pytest.raises(LogicError, match="not within 10% of a rail"):
        logic_value(vout, VDD, "test")
