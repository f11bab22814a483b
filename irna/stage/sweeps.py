# ------------------------------------------------------------------------------------------
# sweeps.py - the four factor sweeps against their stated directions
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from .cases import FACTORS, KINDS, Case
from .outcome import Outcome

SWEEP_STEP = 1e-3
# Stated direction: +1 where a larger value gives a larger glitch
DIRECTIONS = {"cc": 1, "slew": -1, "ground": -1, "drive": -1}


@dataclass
class Finding:
    kind: str
    factor: str
    quantity: str
    low: float
    high: float
    step: float

    def line(self) -> str:
        return (f"{self.kind} {self.factor}: {self.quantity} moves {self.step * 1e3:+.2f} mV "
                f"from {self.low:g} to {self.high:g}, against the stated direction")


def factor_value(case: Case, factor: str) -> float:
    return {"cc": case.cc * 1e15, "slew": case.slew * 1e12, "ground": case.ground * 1e15,
            "drive": case.drive}[factor]


def sweep_findings(outcomes: list[Outcome]) -> tuple[list[Finding], int]:
    """Steps against the stated direction by more than 1 mV, and the steps checked."""
    findings = []
    steps = 0
    for kind in KINDS:
        for factor in FACTORS:
            own = [outcome for outcome in outcomes if outcome.case.kind == kind
                   and outcome.case.role == f"sweep_{factor}"]
            own.sort(key=lambda outcome: factor_value(outcome.case, factor))
            for before, after in zip(own, own[1:]):
                for quantity in ("rip", "rop"):
                    step = getattr(after, quantity) - getattr(before, quantity)
                    steps += 1
                    if DIRECTIONS[factor] * step < -SWEEP_STEP:
                        findings.append(Finding(kind, factor, quantity.upper(),
                                                factor_value(before.case, factor),
                                                factor_value(after.case, factor), step))
    return findings, steps
