# ------------------------------------------------------------------------------------------
# test_stage.py - coupled stage cases, replay, lumped RIP and sweeps
# ------------------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from irna.stage.cases import Case, StageError, read_case_file, sweep_cases
from irna.stage.waveform import Waveform, crossing, glitch_of, output_peak, read_waveform, slew_2080
from irna.stage.outcome import Outcome, band, flip_rop, near_flip, outcome_of, pairs_of, set_figures
from irna.stage.replay import REPLAY_BOUND, replay_nodes, replays_over, worst_replay
from irna.stage.sweeps import sweep_findings
from irna.stage.bench import LUMPED_FACTOR, driver_text, greatest_load, lumped_rip, measure
from irna.stage.generate import file_text
from irna.liberty.function import Function

CASES = Path(__file__).parent / "cases"
VDD = 1.8
INV = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor3_2"


def case(name="c", kind="low", cc=50e-15, slew=50e-12, ground=20e-15, drive=1, load=3e-15,
         pair="", role="reference", pin="A"):
    return Case(name, kind, pin, {}, drive, cc, slew, ground, load, pair, role)


def outcome(rip=0.5, width=300e-12, share=0.3, rop=0.1, flip=0.9, threshold=0.7, **keys):
    return Outcome(case(**keys), rip, width, share, rop, flip, threshold, 100e-12)


def trapezoid(height, start, edge, top, rest=0.0, sign=1):
    """Sampled every picosecond; times in ps are whole numbers, so each corner is a sample."""
    steps = np.arange(0, round((start + 2 * edge + top + 500e-12) * 1e12))
    begin, rise, flat = (round(value * 1e12) for value in (start, edge, top))
    shape = np.clip(np.minimum((steps - begin) / rise, (begin + 2 * rise + flat - steps) / rise),
                    0, 1)
    return steps * 1e-12, rest + sign * height * shape


# ------------------------------------------------------------------------------------------
# Waveform figures, against hand calculation
# ------------------------------------------------------------------------------------------

def test_trapezoid_gives_its_height_width_and_rise_share():
    # Edges of 40 ps and a 100 ps top: 50% points at 20 ps into each edge, so W = 140 ps, and
    # the first sample at the peak lies 20 ps after the rising 50% point
    time, values = trapezoid(0.6, 200e-12, 40e-12, 100e-12)
    glitch = glitch_of(time, values, 1)
    assert glitch.height == pytest.approx(0.6, abs=1e-9)
    assert glitch.width == pytest.approx(140e-12, abs=1e-15)
    assert glitch.rise_share == pytest.approx(20 / 140, abs=1e-3)


def test_downward_glitch_from_the_high_rail():
    time, values = trapezoid(0.45, 200e-12, 40e-12, 100e-12, rest=VDD, sign=-1)
    glitch = glitch_of(time, values, -1)
    assert glitch.height == pytest.approx(0.45, abs=1e-9)
    assert glitch.width == pytest.approx(140e-12, abs=1e-15)


def test_input_that_never_leaves_rest_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(StageError, match="never leaves"):
        glitch_of(time, np.zeros(11), 1)


def test_crossing_off_the_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.2, 1.0, 0.4])
    assert crossing(time, values, 0.6, 0, 1) == pytest.approx(1.5)
    assert crossing(time, values, 0.7, 3, -1) == pytest.approx(2.5)
    with pytest.raises(StageError, match="no crossing"):
        crossing(time, values, 1.5, 0, 1)


def test_output_peak_takes_the_glitch_direction_only():
    # A larger overshoot on the other side is never taken
    values = np.array([1.8, 1.9, 2.0, 1.7, 1.6, 1.8])
    assert output_peak(values, -1) == pytest.approx(0.2)
    assert output_peak(values, 1) == pytest.approx(0.2)
    assert output_peak(np.array([1.8, 1.9, 1.8]), -1) == 0.0


def test_aggressor_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    values = np.clip((time - 100e-12) / 500e-12, 0, 1) * VDD
    assert slew_2080(time, values, VDD) == pytest.approx(300e-12, abs=1e-15)
    assert slew_2080(time, VDD - values, VDD) == pytest.approx(300e-12, abs=1e-15)


def test_flip_rop_on_both_sides():
    assert flip_rop(1.79, True, 0.7, 0.9) == pytest.approx(0.89)
    assert flip_rop(0.01, False, 0.7, 0.9) == pytest.approx(0.69)
    with pytest.raises(StageError, match="past its threshold"):
        flip_rop(0.85, True, 0.7, 0.9)


# ------------------------------------------------------------------------------------------
# Lumped RIP, against a second simulation
# ------------------------------------------------------------------------------------------

def test_lumped_rip_matches_ngspice_of_the_lumped_circuit(tmp_path, require):
    require("ngspice")

    resistance, cc, ground, pin, edge = 2000.0, 40e-15, 30e-15, 2e-15, 150e-12
    deck = tmp_path / "lumped.sp"
    deck.write_text(f"""* lumped stage
vramp ramp 0 pwl(0 0 100p 0 {100e-12 + edge} {VDD} 10n {VDD})
cc ramp victim {cc}
cg victim 0 {ground + pin}
rh victim 0 {resistance}
.control
tran 0.1p 1n 0 0.1p
let peak = vecmax(v(victim))
echo peak=$&peak > peak.txt
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    simulated = float((tmp_path / "peak.txt").read_text().split("=")[1])
    assert lumped_rip(resistance, cc, ground, pin, edge, VDD) == pytest.approx(simulated,
                                                                               rel=2e-3)


def test_lumped_rip_grows_with_cc_and_falls_with_the_edge():
    base = lumped_rip(2000.0, 40e-15, 30e-15, 2e-15, 150e-12, VDD)
    assert lumped_rip(2000.0, 80e-15, 30e-15, 2e-15, 150e-12, VDD) > base
    assert lumped_rip(2000.0, 40e-15, 30e-15, 2e-15, 300e-12, VDD) < base
    with pytest.raises(StageError, match="resistance"):
        lumped_rip(0.0, 40e-15, 30e-15, 2e-15, 150e-12, VDD)


# ------------------------------------------------------------------------------------------
# Reference set
# ------------------------------------------------------------------------------------------

def test_bands_just_past_each_limit():
    assert band(outcome(rip=0.8999 * 0.7)) == "below"
    assert band(outcome(rip=0.9001 * 0.7)) == "across"
    assert band(outcome(rip=1.0999 * 0.7)) == "across"
    assert band(outcome(rip=1.1001 * 0.7)) == "above"


def test_near_flip_just_past_each_limit():
    assert not near_flip(outcome(rop=0.7999 * 0.9))
    assert near_flip(outcome(rop=0.8001 * 0.9))
    assert near_flip(outcome(rop=1.1999 * 0.9))
    assert not near_flip(outcome(rop=1.2001 * 0.9))


def pair_members(height_gap=0.0, width_gap=0.0, share_gap=0.3):
    first = outcome(rip=0.5, width=300e-12, share=0.2, name="a", pair="p")
    second = outcome(rip=0.5 + height_gap, width=300e-12 * (1 + width_gap), share=0.2 + share_gap,
                     name="b", pair="p")
    return pairs_of([first, second])[0]


def test_pair_limits():
    assert pair_members().matched
    assert not pair_members(height_gap=5.1e-3).matched
    assert pair_members(height_gap=4.9e-3).matched
    assert not pair_members(width_gap=0.0205).matched
    assert not pair_members(share_gap=0.19).matched


def test_pair_of_three_fails():
    members = [outcome(name=name, pair="p") for name in "abc"]
    with pytest.raises(StageError, match="3 cases"):
        pairs_of(members)


def test_loads_short_of_the_greatest_are_counted():
    greatest = 100e-15
    outcomes = [outcome(rip=rip, kind=kind, load=load, name=f"{kind}{index}")
                for kind in ("low", "high")
                for index, (rip, load) in enumerate(((0.3, 0.5e-15), (0.7, 3e-15),
                                                     (1.0, greatest)))]
    figures = set_figures(outcomes, greatest)
    assert figures["loads_short"] == 0
    assert figures["bands_missing"] == 0
    assert set_figures(outcomes, greatest * 1.01)["loads_short"] == 2
    assert set_figures(outcomes[1:], greatest)["loads_short"] == 1


def test_replay_gap_just_past_one_millivolt_is_counted():
    over = outcome(name="over")
    over.replay = over.rop + 1.001e-3
    under = outcome(name="under")
    under.replay = under.rop - 0.999e-3
    assert replays_over([over, under]) == 1
    assert worst_replay([over, under]) is over
    assert worst_replay([under, over]) is over


def test_missing_replay_fails():
    with pytest.raises(StageError, match="no replay"):
        replays_over([outcome()])


# ------------------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------------------

def sweep(factor, values, rips, rops=None):
    rops = rops or [0.0] * len(values)
    found = []
    for number, (value, rip, rop) in enumerate(zip(values, rips, rops)):
        keys = {"cc": 50e-15, "slew": 50e-12, "ground": 20e-15, "drive": 1}
        keys[factor] = value
        found.append(outcome(rip=rip, rop=rop, name=f"s{number}", role=f"sweep_{factor}",
                             **keys))
    return found


def test_cc_step_down_past_one_millivolt_is_a_finding():
    findings, steps = sweep_findings(sweep("cc", [10e-15, 20e-15, 40e-15],
                                           [0.3, 0.2989, 0.2980]))
    assert steps == 4
    assert len(findings) == 0 or all(abs(item.step) > 1e-3 for item in findings)
    findings, _ = sweep_findings(sweep("cc", [10e-15, 20e-15], [0.3, 0.2989]))
    assert [item.quantity for item in findings] == ["RIP"]
    findings, _ = sweep_findings(sweep("cc", [10e-15, 20e-15], [0.3, 0.2991]))
    assert findings == []


def test_sweeps_are_sorted_before_the_steps_are_taken():
    # The same values listed in both orders give the same finding
    forward = sweep("slew", [20e-12, 400e-12], [0.5, 0.6])
    backward = sweep("slew", [400e-12, 20e-12], [0.6, 0.5])
    for outcomes in (forward, backward):
        findings, _ = sweep_findings(outcomes)
        assert [(item.factor, item.low, item.high) for item in findings] == \
            [("slew", 20.0, 400.0)]


def test_drive_and_ground_follow_their_stated_direction():
    findings, _ = sweep_findings(sweep("drive", [1, 8], [0.5, 0.3], [0.2, 0.1]))
    assert findings == []
    findings, _ = sweep_findings(sweep("ground", [10e-15, 40e-15], [0.3, 0.5], [0.1, 0.1]))
    assert [item.factor for item in findings] == ["ground"]


# ------------------------------------------------------------------------------------------
# Case file and waveforms
# ------------------------------------------------------------------------------------------

def test_case_file_reads_cases_sweeps_and_the_lumped_case():
    found = read_case_file(CASES / "stages_small.toml", NOR, ["A", "B", "C"])
    assert [item.name for item in found.cases] == ["low_one", "high_one"]
    assert found.cases[0].state == {"B": 0, "C": 0}
    assert found.cases[0].cc == pytest.approx(50e-15, rel=1e-9, abs=0)
    assert found.lumped == "low_one"
    assert found.sweeps[0].values["slew"][0] == pytest.approx(20e-12, rel=1e-9, abs=0)
    assert len(sweep_cases(found.sweeps[0])) == 20


def test_garbled_case_file_fails():
    with pytest.raises(StageError, match="not valid TOML"):
        read_case_file(CASES / "stages_garbled.toml", INV, ["A"])


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(StageError, match="not found"):
        read_case_file(tmp_path / "stages.toml", INV, ["A"])


@pytest.mark.parametrize("change, message", [
    (("drive = 1", "drive = 3"), "drive 3"),
    (('state = "B0C0"', 'state = "B0"'), "does not give C"),
    (('pin = "A"', 'pin = "D"'), "not an input"),
    (('lumped = "low_one"', 'lumped = "none"'), "lumped case"),
    (("cc_ff = 50", "cc_ff = -50"), "positive"),
    (("slew = [20, 50, 100, 200, 400]", "slew = [20, 50, 100, 200]"), "at least 5"),
])
def test_bad_case_file_entries_fail(tmp_path, change, message):
    text = (CASES / "stages_small.toml").read_text()
    assert change[0] in text
    path = tmp_path / "stages.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(StageError, match=message):
        read_case_file(path, NOR, ["A", "B", "C"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StageError, match="waveform not found"):
        read_waveform(tmp_path / "case.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text(" time v(a) v(y) v(aggressor_0)\n 0 0 1.8 0\n 1e-12 0 1.8 nan?\n 2e-12 0 1.8 0\n")
    with pytest.raises(StageError, match="unparsed"):
        read_waveform(path)
    path.write_text(" time v(a) v(y) v(aggressor_0)\n 0 0 1.8 0\n 0 0 1.8 0\n 2e-12 0 1.8 0\n")
    with pytest.raises(StageError, match="does not increase"):
        read_waveform(path)


# ------------------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------------------

def bench_files(folder: Path) -> tuple[Path, Path]:
    from irna.kit import corner, load_kit

    kit = load_kit("sky130hd")
    header = folder / "header.spice"
    lines = ["* tt", *kit.model_lines(corner("tt")),
             ".option seed=1 noinit klu method=gear reltol=1e-3 abstol=1e-12", ".temp 25",
             ".param vdd=1.8"]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(driver_text(kit.cell_spice, kit.library).replace(
        "irna_stage_inv_1", INV))
    return header, netlist


SAMPLE = Path(__file__).parent.parent / "libs" / "irna_sky130_fd_sc_hd__tt.lib"


def test_inverter_stage_replays_and_meets_the_lumped_form(tmp_path, require):
    require("ngspice")

    (tmp_path / "one").mkdir()
    header, netlist = bench_files(tmp_path / "one")
    result = measure(SAMPLE, INV, CASES / "stages_small.toml", "sky130hd",
                     tmp_path / "one" / "run", header, netlist, VDD, build=tmp_path / "build")
    assert (result.sessions, result.cached) == (5, 0)
    assert [item.case.name for item in result.outcomes] == ["low_lumped", "high_one"]
    for item in result.outcomes:
        assert 0.1 < item.rip < VDD
        assert item.replay_gap < REPLAY_BOUND
    assert 1 / LUMPED_FACTOR < result.figures["lumped_ratio"] < LUMPED_FACTOR
    assert result.figures["lumped_ratio_cc_doubled"] < 1 / LUMPED_FACTOR
    assert result.figures["lumped_ratio_cc_halved"] > LUMPED_FACTOR
    assert result.holds[1] > result.holds[2] > result.holds[8] > 0

    # The same bench at another root, as in a fault's copy, reads every file from the cache
    (tmp_path / "two").mkdir()
    header, netlist = bench_files(tmp_path / "two")
    again = measure(SAMPLE, INV, CASES / "stages_small.toml", "sky130hd",
                    tmp_path / "two" / "run", header, netlist, VDD, build=tmp_path / "build")
    assert (again.sessions, again.cached) == (0, 5)
    assert again.figures == result.figures and again.holds == result.holds
    assert [item.replay for item in again.outcomes] == [item.replay for item in result.outcomes]


def test_unknown_kit_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* none\n")
    netlist.write_text(f".subckt {INV} A VGND VNB VPB VPWR Y\nr1 A Y 1k\n.ends\n")
    with pytest.raises(StageError, match="nokit"):
        measure(SAMPLE, INV, CASES / "stages_small.toml", "nokit", tmp_path / "run",
                      header, netlist, VDD)


def test_written_case_file_reads_back(tmp_path):
    cases = [Case("low_lumped", "low", "A1", {"A2": 1, "B1": 0}, 1, 55.5e-15, 50e-12, 40e-15,
                  142.4340741e-15),
             Case("low_pair_a_fast", "low", "A1", {"A2": 1, "B1": 0}, 1, 9.4757e-15, 20e-12,
                  16.935e-15, 0.5e-15, pair="low_pair_a")]
    base = Case("sweep_low", "low", "A1", {"A2": 1, "B1": 0}, 1, 100e-15, 50e-12, 20e-15, 3e-15)
    path = tmp_path / "stages.toml"
    path.write_text(file_text({"cell_x": (cases, [base])}, "python -m test"))
    found = read_case_file(path, "cell_x", ["A1", "A2", "B1"])
    assert [item.name for item in found.cases] == ["low_lumped", "low_pair_a_fast"]
    assert found.cases[0].load == pytest.approx(142.4340741e-15, rel=1e-6, abs=0)
    assert found.cases[1].pair == "low_pair_a"
    assert found.sweeps[0].values["cc"] == pytest.approx([50e-15, 75e-15, 100e-15, 125e-15,
                                                          150e-15], rel=1e-9, abs=0)


def run_of(pin_end, output_end, output_peak_value=1.8 - 0.3):
    """Low kind on an inverter: the pin rises 0.6 V and falls back to `pin_end`, Y dips to
    `output_peak_value` and ends at `output_end`; the aggressor makes one rising edge."""
    time = np.linspace(0, 4e-9, 4001)
    pin = np.interp(time, [0, 0.2e-9, 0.3e-9, 0.6e-9, 4e-9], [0, 0, 0.6, 0.6 * 0.5, pin_end])
    output = np.interp(time, [0, 0.3e-9, 0.5e-9, 4e-9],
                       [1.8, 1.8, output_peak_value, output_end])
    aggressor = np.interp(time, [0, 0.2e-9, 0.4e-9, 4e-9], [0, 0, 1.8, 1.8])
    return Waveform(time, pin, output, aggressor)


def test_runs_that_end_too_early_fail():
    function = Function("!A")
    ok = outcome_of(case(), run_of(0.059, 1.8 - 0.149), function, 0.7, 0.9, VDD)
    assert ok.rip == pytest.approx(0.6)
    assert ok.rop == pytest.approx(0.3)
    assert ok.flip == pytest.approx(0.9)
    with pytest.raises(StageError, match="input is still"):
        outcome_of(case(), run_of(0.061, 1.8 - 0.149), function, 0.7, 0.9, VDD)
    with pytest.raises(StageError, match="output is still"):
        outcome_of(case(), run_of(0.059, 1.8 - 0.151), function, 0.7, 0.9, VDD)


def test_case_count_is_the_least_over_the_kinds_in_either_order():
    low = [outcome(kind="low", name=f"l{index}") for index in range(3)]
    high = [outcome(kind="high", name=f"h{index}") for index in range(2)]
    assert set_figures(low + high, 3e-15)["cases"] == 2
    assert set_figures(high + low, 3e-15)["cases"] == 2
    more_high = [outcome(kind="high", name=f"h{index}") for index in range(4)]
    assert set_figures(low + more_high, 3e-15)["cases"] == 3


def test_greatest_load_is_the_last_load_of_the_delay_tables():
    # The sample's inv_1 delay tables end at 0.1424340741 pF
    assert greatest_load(SAMPLE, INV) == pytest.approx(0.1424340741e-12, rel=1e-9, abs=0)


def test_replay_nodes_tie_the_other_pins_to_their_state():
    nor = Case("c", "low", "B", {"A": 1, "C": 0}, 1, 50e-15, 50e-12, 20e-15, 3e-15)
    nodes = ["a", "b", "c", "vgnd", "vgnd", "vpwr", "vpwr", "y"]
    assert replay_nodes(nor, nodes, ["A", "B", "C"], "Y") == \
        ["vpwr", "replay", "vgnd", "vgnd", "vgnd", "vpwr", "vpwr", "out"]
