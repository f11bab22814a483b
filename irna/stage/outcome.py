# ------------------------------------------------------------------------------------------
# outcome.py - case outcomes, verdicts and reference set figures
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from .cases import KINDS, Case, StageError
from .waveform import Waveform, glitch_of, output_peak, slew_2080

# Reference set
FLIP_BAND = (0.8, 1.2)
THRESHOLD_BAND = (0.9, 1.1)
LEAST_LOAD = 0.5e-15

# Shape pairs: equal height and width, rise shares apart
PAIR_HEIGHT = 5e-3
PAIR_WIDTH = 0.02
PAIR_SHARE = 0.2

# A run has seen its end when the input is back within this share of RIP
SETTLED_INPUT = 0.1
# and the output has turned back to within this share of ROP, or this floor
SETTLED_OUTPUT = 0.5
SETTLED_FLOOR = 5e-3


# ------------------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------------------

def output_high(function, case: Case) -> bool:
    return bool(function({**case.state, case.pin: 0 if case.kind == "low" else 1}))


def directions(function, case: Case) -> tuple[int, int]:
    """(input sign, output sign) of the glitch."""
    pin_sign = 1 if case.kind == "low" else -1
    return pin_sign, -1 if output_high(function, case) else 1


def flip_rop(rest: float, high: bool, vil: float, vih: float) -> float:
    """Excursion of Y from rest at which it crosses the pin's DC threshold."""
    value = rest - vih if high else vil - rest
    if value <= 0:
        raise StageError(f"output rests at {rest:.4f} V, already past its threshold")
    return value


def threshold_height(kind: str, vil: float, vih: float, vdd: float) -> float:
    return vil if kind == "low" else vdd - vih


# ------------------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------------------

@dataclass
class Outcome:
    case: Case
    rip: float
    width: float
    rise_share: float
    rop: float
    flip: float
    threshold: float
    aggressor_slew: float
    replay: float | None = None
    predicted: float | None = None
    failure: str | None = None

    @property
    def fails(self) -> bool:
        return self.rop >= self.flip

    @property
    def flip_ratio(self) -> float:
        return self.rop / self.flip

    @property
    def prediction_error(self) -> float:
        if self.predicted is None:
            raise StageError(f"case {self.case.name} has no prediction")
        return self.predicted - self.rop

    @property
    def replay_gap(self) -> float:
        if self.replay is None:
            raise StageError(f"case {self.case.name} has no replay")
        return abs(self.replay - self.rop)


def outcome_of(case: Case, waveform: Waveform, function, vil: float, vih: float,
               vdd: float) -> Outcome:
    pin_sign, out_sign = directions(function, case)
    glitch = glitch_of(waveform.time, waveform.pin, pin_sign)
    rest = float(waveform.output[0])
    high = output_high(function, case)
    if high and rest <= vih or not high and rest >= vil:
        raise StageError(f"case {case.name}: output rests at {rest:.4f} V, on the wrong side "
                         f"of its threshold")
    tail = pin_sign * (waveform.pin[-1] - waveform.pin[0])
    if tail > SETTLED_INPUT * glitch.height:
        raise StageError(f"case {case.name}: the input is still {tail * 1e3:.1f} mV from rest "
                         f"at the end of the run; the run is too short")
    rop = output_peak(waveform.output, out_sign)
    last = out_sign * (waveform.output[-1] - rest)
    if last > max(SETTLED_OUTPUT * rop, SETTLED_FLOOR):
        raise StageError(f"case {case.name}: the output is still {last * 1e3:.1f} mV from rest "
                         f"at the end of the run, against a peak of {rop * 1e3:.1f} mV; the "
                         f"run is too short")
    return Outcome(case, glitch.height, glitch.width, glitch.rise_share,
                   rop, flip_rop(rest, high, vil, vih),
                   threshold_height(case.kind, vil, vih, vdd),
                   slew_2080(waveform.time, waveform.aggressor, vdd))


# ------------------------------------------------------------------------------------------
# Reference set
# ------------------------------------------------------------------------------------------

def band(outcome: Outcome) -> str:
    share = outcome.rip / outcome.threshold
    if share < THRESHOLD_BAND[0]:
        return "below"
    if share > THRESHOLD_BAND[1]:
        return "above"
    return "across"


def near_flip(outcome: Outcome) -> bool:
    return FLIP_BAND[0] <= outcome.flip_ratio <= FLIP_BAND[1]


@dataclass
class Pair:
    name: str
    first: Outcome
    second: Outcome

    @property
    def height_gap(self) -> float:
        return abs(self.first.rip - self.second.rip)

    @property
    def width_gap(self) -> float:
        return abs(self.first.width - self.second.width) / max(self.first.width,
                                                               self.second.width)

    @property
    def share_gap(self) -> float:
        return abs(self.first.rise_share - self.second.rise_share)

    @property
    def matched(self) -> bool:
        return (self.height_gap <= PAIR_HEIGHT and self.width_gap <= PAIR_WIDTH
                and self.share_gap >= PAIR_SHARE)


def pairs_of(outcomes: list[Outcome]) -> list[Pair]:
    members: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        if outcome.case.pair:
            members.setdefault(outcome.case.pair, []).append(outcome)
    pairs = []
    for name, found in sorted(members.items()):
        if len(found) != 2:
            raise StageError(f"pair '{name}' has {len(found)} cases, not 2")
        if found[0].case.kind != found[1].case.kind:
            raise StageError(f"pair '{name}' mixes the {found[0].case.kind} and "
                             f"{found[1].case.kind} kinds")
        pairs.append(Pair(name, found[0], found[1]))
    return pairs


def set_figures(outcomes: list[Outcome], greatest_load: float) -> dict:
    """Counts that the reference set is held to, each the least over the two kinds."""
    by_kind = {kind: [outcome for outcome in outcomes if outcome.case.kind == kind]
               for kind in KINDS}
    pairs = pairs_of(outcomes)
    bands_missing = 0
    loads_short = 0
    for kind, own in by_kind.items():
        bands_missing += len({"below", "across", "above"} - {band(item) for item in own})
        loads = [item.case.load for item in own]
        if not loads or min(loads) > LEAST_LOAD * (1 + 1e-6) or \
                max(loads) < greatest_load * (1 - 1e-6):
            loads_short += 1
    return {
        "cases": min(len(own) for own in by_kind.values()),
        "near_flip": min(sum(near_flip(item) for item in own) for own in by_kind.values()),
        "bands_missing": bands_missing,
        "loads_short": loads_short,
        "pairs": min(sum(pair.matched for pair in pairs if pair.first.case.kind == kind)
                     for kind in KINDS),
    }
