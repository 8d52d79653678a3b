"""The cards of a Magic-extracted netlist, read and edited.

Devices are cards
    X<n> d g s b sky130_fd_pr__nfet_01v8 ad=.. w=.. l=..
possibly continued on ``+`` lines, and one net may be written in several of Magic's forms:
its label (``XR``), in another case (ngspice folds case), an unlabelled ``a_291_957#``, and
after ``extresist`` one terminal/branch of it (``XR.t3``, ``XR.n0``, ``a_291_957.t0``).
Every edit finds its devices by net names in any of these forms, checks it found exactly
what it expected, rewrites only the cards it changes and writes a new file.  Used by the
sense-amplifier sign-off (the cell without its tie-breaker, a datasheet figure) and by the
tests' damaged copies (tests/damage.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

@dataclass(frozen=True)
class Fet:
    """A transistor card of a netlist: its physical lines and its fields."""
    first: int                  # index of the card's first line
    last: int                   # index of its last continuation line
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: tuple[str, ...]     # k=v tokens, in order

    def card(self, **nets: str) -> str:
        """The card on one line, with terminals replaced as given (d=, g=, s=, b=)."""
        t = {k: nets.get(k, getattr(self, k)) for k in ("d", "g", "s", "b")}
        return " ".join([self.name, t["d"], t["g"], t["s"], t["b"], self.model, *self.params])

    @property
    def multiplicity(self) -> int:
        m = 1.0
        for p in self.params:
            k, v = p.split("=", 1)
            if k.lower() in ("m", "mult"):
                m *= float(v)
        return int(round(m))


def node_key(name: str) -> str:
    """One key for every form Magic writes a net in (see above): lower case, without an
    extresist terminal/branch suffix (``.t3``, ``.n0``) and without the ``#`` of a
    generated name."""
    key = re.sub(r"\.[tn]\d+$", "", name.strip().lower())
    return key.rstrip("#")


def cards(lines: list[str]) -> list[tuple[int, int, list[str]]]:
    """(first line, last line, tokens) of every card, ``+`` continuation lines joined;
    comment lines are no cards."""
    cards: list[tuple[int, int, list[str]]] = []
    for k, line in enumerate(lines):
        body = line.strip()
        if body.startswith("+") and cards:   # ngspice lets comments sit in between
            first, _, tok = cards[-1]
            cards[-1] = (first, k, tok + body[1:].split())
        elif body and not body.startswith("*"):
            cards.append((k, k, body.split()))
    return cards


def fets(lines: list[str]) -> list[Fet]:
    """Transistor cards: ``X``/``M`` with four terminals and a *fet* model."""
    fets = []
    for first, last, tok in cards(lines):
        if tok[0][0] not in "XxMm":
            continue
        pos = [t for t in tok if "=" not in t]
        params = tuple(t for t in tok if "=" in t)
        if len(pos) != 6 or not re.search(r"[np]fet", pos[5], re.I):
            continue
        fets.append(Fet(first, last, *pos, params))
    return fets


def read_for_edit(netlist: Path, out: Path) -> list[str]:
    netlist, out = Path(netlist), Path(out)
    if out.resolve() == netlist.resolve():
        raise ValueError(f"an edit writes a new file: {out} is its input")
    return netlist.read_text().splitlines()


def write_lines(lines: list[str], out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def replace_card(lines: list[str], fet: Fet, new: list[str]) -> list[str]:
    return lines[:fet.first] + new + lines[fet.last + 1:]
