# ------------------------------------------------------------------------------------------
# test_options.py - irna's simulator options against signoff's, by a second simulation
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from irna import config, nldm
from irna.context import make_context
from irna.netlist import prepare
from irna.prove.options import (CELL, SHARE, SIGNOFF_OPTIONS, OptionsError, measure, over,
                                signoff_context)
from irna.spice import render

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def ci_config():
    return config.load("signoff/irna-ci.toml", root=ROOT)


def row(difference, bound=10e-12):
    return {"figure": "cell_rise", "difference": difference, "bound": bound}


def test_signoff_line_follows_irnas(ci_config, tmp_path):
    ctx = signoff_context(make_context(ci_config, "tt", prepare(ci_config, CELL, tmp_path)))
    deck = render("nldm.sp.j2", **ctx.deck_values(runs=[]))
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [f".option {ci_config.spice_options}", f".option {SIGNOFF_OPTIONS}"]


def test_a_difference_just_past_a_tenth_is_reported_in_either_order():
    inside, past = row(0.99e-12), row(-1.01e-12)
    assert over([inside, past]) == [past]
    assert over([past, inside]) == [past]
    assert over([inside]) == []


def test_a_missing_bound_fails():
    with pytest.raises(OptionsError):
        over([row(1e-12, bound=0.0)])
    with pytest.raises(OptionsError):
        over([row(float("nan"))])


def test_irna_options_move_no_figure_past_a_tenth_of_its_bound(ci_config, tmp_path):
    result = measure(ci_config, "tt", tmp_path)
    figures = [item["figure"] for item in result["rows"]]
    assert figures == [name for pair in nldm.TABLES.values() for name in pair] + ["noise_immunity_low"]
    assert over(result["rows"]) == [], [(item["figure"], item["ratio"]) for item in result["rows"]]
    assert all(item["ratio"] <= SHARE for item in result["rows"])
