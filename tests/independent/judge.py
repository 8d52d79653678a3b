"""The independent bench's tolerances (the one place they live) and its verdicts.

Each tolerance is as tight as the two benches agree on every cell (measured: the test log
prints how much of its allowance each figure uses), and no looser than what must be caught
(README, "The independent bench"):

* clock-to-Q: 2 % or 2 ps.  The benches agree within 1.5 % (kit flops instead of ideal
  sources on the inputs move the tspc cell's Q rise by 1 ps); rise and fall swapped differ
  by 13 % (sa) to 47 % (tspc), the sa cell's fastest input vector is 10 % quicker than its
  slowest, and the mean over its vectors 2.6 %; a factor of 2 is 50 %.
* Q transition: 1 % or 1 ps: the benches agree within 0.1 %; rise and fall swapped differ
  by 17 % or more.
* setup and hold: each claimed value is run 5 ps inside (must pass at every sensitizing
  assignment of the other inputs) and 5 ps outside (must fail at one at least): the claim
  lies within 5 ps of the worst case, at the datasheet's point and at every table point
  tried (independent/liberty.py:constraint_points).  The bisection's passing end is at most
  2.5 ps pessimistic; the sa cell's rise and fall setup differ by 7 ps, its setup and hold
  by 65 ps, the tspc cell's assignments by up to 27 ps; a data ramp 0.6 x as long as the
  slew says moves esmaj3tspc_1's setup of A with D falling at the largest data slew from
  814.52 to 661.22 ps, one 1 / 0.6 x as long to 1019.62 ps.
* capacitance: 1 % or 0.02 fF of the settled charge; the benches agree within 0.4 %; the
  best state instead of the worst is 15 % (CLK of the tspc cell) or more lower.
* energy: 0.1 % or 0.1 fJ (the floor takes the datasheet's rounding to 0.1 fJ); the benches
  agree within 0.05 %.  The mean of the pl cell's two clock-only cases lies 0.16 % below
  the worst (the sa cell's 0.8 %, the tspc cell's 50 %).
* Liberty internal power (differences of cycle energies): 0.1 % of the cycle energies it is
  made of, or 0.05 fJ; the benches agree within 0.01 fJ.  The sa cell's Q rise and fall
  powers differ by 0.34 fJ, 0.2 % of the cycles they come from.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Tolerance:
    rel: float          # of the independent measurement
    abs: float          # floor, SI units

    def allowed(self, measured: float) -> float:
        return max(self.rel * abs(measured), self.abs)

    def holds(self, measured: float, claimed: float) -> bool:
        return abs(claimed - measured) <= self.allowed(measured)


DELAY = Tolerance(0.02, 2e-12)
SLEW = Tolerance(0.01, 1e-12)
CAPACITANCE = Tolerance(0.01, 0.02e-15)
ENERGY = Tolerance(0.001, 0.1e-15)
POWER = Tolerance(0.001, 0.05e-15)     # of the cycle energies a Liberty power is made of
CONSTRAINT_STEP = 5e-12        # a claimed setup/hold is run this much inside and outside
# the pulsed latch's window (tests/test_pl_independent.py says how close the benches come)
PULSE = Tolerance(0.03, 2e-12)
WRITE = Tolerance(0.05, 3e-12)
BUDGET = Tolerance(0.03, 2e-12)


def power_holds(measured: float, claimed: float, parts: float) -> bool:
    """A Liberty internal power (an energy made of cycle energies whose magnitudes add to
    ``parts``) within :data:`POWER` of ``parts`` of the measurement."""
    return abs(claimed - measured) <= POWER.allowed(parts)


def constraint_claim_holds(inside: list[bool], outside: list[bool]) -> bool:
    """A claimed setup or hold value holds when the run just inside it passes at every
    sensitizing assignment and the run just outside fails at one at least."""
    return bool(inside) and all(inside) and not all(outside)


@dataclass(frozen=True)
class Finding:
    what: str
    measured: float
    claimed: float
    allowed: float

    def __str__(self) -> str:
        return f"{self.what}: measured {self.measured:.5g}, claimed {self.claimed:.5g} (allowed +-{self.allowed:.3g})"


def compare(what: str, measured: float, claimed: float, tol: Tolerance) -> list[Finding]:
    """[] when ``claimed`` lies within ``tol`` of ``measured``, else one finding."""
    if tol.holds(measured, claimed):
        return []
    return [Finding(what, measured, claimed, tol.allowed(measured))]


def used(measured: float, claimed: float, tol: Tolerance) -> float:
    """How much of its allowance a claim uses: |claimed - measured| / allowed (1 = at the
    limit); the test log prints the largest per figure kind."""
    return abs(claimed - measured) / tol.allowed(measured)
