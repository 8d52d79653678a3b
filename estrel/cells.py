"""The library's cells: for each, its circuit, its layout generator and its function.

One entry per cell; everything downstream (views, sign-off, CI) loops over this table.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable, Mapping

import gdstk

from estrel.circuits.netlist import CellCircuit


@dataclass(frozen=True)
class ThresholdFunction:
    """Q = (sum w_i x_i >= threshold) over named inputs: the function a cell registers.

    Everything downstream that drives or judges a cell (vector files, functional checks,
    characterization, Liberty next_state, Verilog model) takes the pins and their roles from
    this object, so no bench assumes pins A B C.
    """
    inputs: tuple[str, ...]
    weights: tuple[int, ...]
    threshold: int

    def __post_init__(self) -> None:
        check_threshold(self.weights, self.threshold)
        if len(self.weights) != len(self.inputs):
            raise ValueError(f"{len(self.weights)} weights for inputs {self.inputs}")
        if len(set(self.inputs)) != len(self.inputs):
            raise ValueError(f"inputs {self.inputs}: a pin appears twice")

    def weighted_sum(self, *bits: int) -> int:
        if len(bits) != len(self.inputs):
            raise ValueError(f"{len(bits)} bits for inputs {self.inputs}")
        return sum(w * b for w, b in zip(self.weights, bits))

    def __call__(self, *bits: int) -> int:
        return int(self.weighted_sum(*bits) >= self.threshold)

    @property
    def verilog_expr(self) -> str:
        return threshold_expr(self.inputs, self.weights, self.threshold)

    def sensitization(self, pin: str) -> dict[str, int]:
        """Levels of the other inputs for which ``pin`` alone decides Q.

        The deciding assignments are those with others_sum < T <= others_sum + w_pin.  Of
        these the one closest to the tie is taken (smallest others_sum + w_pin: the on-side
        sum is the smallest that reaches T, where a sense-amplifier cell resolves the
        smallest difference and is slowest), ties broken by the lexicographically largest
        assignment in pin order (earlier pins on).  For A+B+C >= 2 this is A with B=1 C=0,
        B with A=1 C=0, C with A=1 B=0.
        """
        k = self.inputs.index(pin)
        found = _sensitizing(self.weights, self.threshold, k)
        if not found:     # cannot happen for a checked function; kept for a clear message
            raise ValueError(f"{pin} never decides Q of {self}")
        others = [p for i, p in enumerate(self.inputs) if i != k]
        return dict(zip(others, found[0]))

    def sensitizations(self, pin: str) -> list[dict[str, int]]:
        """Every assignment of the other inputs for which ``pin`` alone decides Q, in the
        order of :meth:`sensitization` (its choice first): where the assignment changes a
        figure, benches try each and report the worst."""
        k = self.inputs.index(pin)
        others = [p for i, p in enumerate(self.inputs) if i != k]
        return [dict(zip(others, bits)) for bits in _sensitizing(self.weights, self.threshold, k)]

    def __str__(self) -> str:
        terms = " + ".join(f"{w}{p}" if w > 1 else p for w, p in zip(self.weights, self.inputs))
        return f"{terms} >= {self.threshold}"


def _sensitizing(weights, threshold, k: int) -> list[tuple[int, ...]]:
    """Assignments of the inputs other than k (in pin order) for which input k decides Q,
    best first (see ThresholdFunction.sensitization for the order)."""
    from itertools import product
    others = [w for i, w in enumerate(weights) if i != k]
    hits = [bits for bits in product((0, 1), repeat=len(others))
            if sum(w * b for w, b in zip(others, bits)) < threshold
            <= sum(w * b for w, b in zip(others, bits)) + weights[k]]
    # smallest on-side sum first; among equal sums the largest bit tuple (earlier pins on)
    hits.sort(key=lambda bits: (sum(w * b for w, b in zip(others, bits)),
                                tuple(-b for b in bits)))
    return hits


# The supply pins of every cell, in the hd order of a CDL .subckt line.
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Cell:
    name: str
    circuit: CellCircuit
    layout: Callable[[], gdstk.Cell]
    width: float
    weights: tuple[int, ...]        # threshold function: Q = (sum w_i x_i >= threshold)
    threshold: int
    inputs: tuple[str, ...]
    style: str                      # tspc | pl | sa
    # inner nets named in the extracted netlists: net -> (x, y, layer) on a shape of the net
    probes: Mapping[str, tuple[float, float, str]] = field(default_factory=dict, compare=False)

    def __post_init__(self) -> None:
        # a bad weight vector stops here, before any view is generated
        check_threshold(self.weights, self.threshold)
        if len(self.weights) != len(self.inputs):
            raise ValueError(f"{self.name}: {len(self.weights)} weights for inputs {self.inputs}")
        self.fn     # the remaining checks of the function (e.g. a pin named twice)
        # every view writes the CDL's pins (the Verilog module's ports, LEF, the benches'
        # calls): they are the function's inputs, CLK, Q and the supplies, each once
        pins = self.circuit.pins
        want = {*self.inputs, "CLK", "Q", *SUPPLIES}
        if set(pins) != want or len(pins) != len(want):
            raise ValueError(f"{self.name}: CDL pins {pins} are not its inputs {self.inputs}, "
                             f"CLK, Q and {SUPPLIES}")

    @property
    def fn(self) -> ThresholdFunction:
        return ThresholdFunction(self.inputs, self.weights, self.threshold)

    @property
    def function(self) -> ThresholdFunction:
        """The same object as ``fn``: ``cell.function(*bits)`` gives Q."""
        return self.fn

    @property
    def verilog_expr(self) -> str:
        return self.fn.verilog_expr


def threshold_expr(inputs, weights, threshold) -> str:
    """Sum-of-products Verilog expression of a threshold function (minimal true sets)."""
    from itertools import combinations
    check_threshold(weights, threshold)
    n = len(inputs)
    terms = []
    for k in range(1, n + 1):
        for combo in combinations(range(n), k):
            if sum(weights[i] for i in combo) >= threshold and not any(
                    set(t) <= set(combo) for t in terms):
                terms.append(combo)
    return " | ".join("(" + " & ".join(inputs[i] for i in t) + ")" for t in terms)


def check_threshold(weights, threshold) -> None:
    """A weight vector must define a non-trivial threshold function of positive weights in
    which every input can decide Q (else that input is no input of the function, and no bench
    can sensitize it)."""
    if not weights or any((not isinstance(w, int)) or w <= 0 for w in weights):
        raise ValueError(f"weights {weights!r}: need positive integers")
    if not isinstance(threshold, int) or not (0 < threshold <= sum(weights)):
        raise ValueError(f"threshold {threshold!r} with weights {weights!r} is no threshold function "
                         f"(need 0 < T <= {sum(weights)})")
    idle = [k for k in range(len(weights)) if not _sensitizing(weights, threshold, k)]
    if idle:
        which = ", ".join(f"input {k + 1} (weight {weights[k]})" for k in idle)
        raise ValueError(f"threshold {threshold} with weights {weights!r}: {which} can never "
                         f"decide Q (no levels of the other inputs put their sum below "
                         f"{threshold} and within that input's weight of it)")


MAJ3 = ThresholdFunction(("A", "B", "C"), (1, 1, 1), 2)


def _esmaj3tspc_1() -> Cell:
    from estrel.circuits.esmaj3tspc import CIRCUIT
    from estrel.layout import esmaj3tspc as lay
    return Cell("esmaj3tspc_1", CIRCUIT, lay.esmaj3tspc_1, lay.WIDTH, (1, 1, 1), 2,
                ("A", "B", "C"), "tspc", lay.PROBES)


def _esmaj3pl_1() -> Cell:
    from estrel.circuits.esmaj3pl import CIRCUIT
    from estrel.layout import esmaj3pl as lay
    return Cell("esmaj3pl_1", CIRCUIT, lay.esmaj3pl_1, lay.WIDTH, (1, 1, 1), 2,
                ("A", "B", "C"), "pl", lay.PROBES)


def _esmaj3sa_1() -> Cell:
    from estrel.circuits.sa import CIRCUIT
    from estrel.layout import esmaj3sa as lay
    return Cell("esmaj3sa_1", CIRCUIT, lay.esmaj3sa_1, lay.WIDTH, (1, 1, 1), 2,
                ("A", "B", "C"), "sa", lay.probes())


def library() -> list[Cell]:
    return [_esmaj3tspc_1(), _esmaj3pl_1(), _esmaj3sa_1()]


def by_name(name: str) -> Cell:
    for c in library():
        if c.name == name:
            return c
    raise KeyError(f"no cell {name!r} in the library")
