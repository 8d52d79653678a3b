"""Damaged copies of good views: each must be caught by the check named in CI.

Every function writes a new file and never touches its input.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from estrel.tech.technology import GDS


def _layout(gds: Path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def spacing_cut(gds: Path, top: str, layer: str, out: Path, grow: float = 0.04) -> Path:
    """Grow every shape of ``layer`` by ``grow`` per side: gaps drawn at the rule minimum
    (li1 0.17, met1 0.14) shrink below it."""
    import klayout.db as db
    ly = _layout(gds)
    cell = ly.cell(top)
    li = ly.layer(*GDS[layer])
    reg = db.Region(cell.shapes(li)).merged().sized(int(round(grow / ly.dbu)))
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)
    ly.write(str(out))
    return out


def remove_contact(gds: Path, top: str, at: tuple[float, float], out: Path) -> Path:
    """Delete the licon1 whose box holds the point ``at`` (um)."""
    import klayout.db as db
    ly = _layout(gds)
    cell = ly.cell(top)
    li = ly.layer(*GDS["licon1"])
    pt = db.DPoint(*at).to_itype(ly.dbu)
    hits = [s for s in cell.shapes(li).each() if s.bbox().contains(pt)]
    if len(hits) != 1:
        raise ValueError(f"expected one licon at {at}, found {len(hits)}")
    cell.shapes(li).erase(hits[0])
    ly.write(str(out))
    return out


def cut_precharge(netlist: Path, out: Path) -> Path:
    """Cut the TSPC's dynamic node Y off its precharge device: the pfet with gate CLK and a
    terminal on VPWR gets its other terminal renamed to a dangling net."""
    lines = Path(netlist).read_text().splitlines()
    hits = []
    for k, line in enumerate(lines):
        f = line.split()
        if len(f) >= 6 and f[0][0] in "Xx" and "pfet" in f[5] and f[2] == "CLK" and "VPWR" in (f[1], f[3]):
            hits.append(k)
    if len(hits) != 1:
        raise ValueError(f"expected one clocked precharge pfet on VPWR in {netlist}, found {len(hits)}")
    f = lines[hits[0]].split()
    if f[1] == "VPWR":
        f[3] = "y_cut"
    else:
        f[1] = "y_cut"
    lines[hits[0]] = " ".join(f)
    out.write_text("\n".join(lines) + "\n")
    return out


def move_lef_pin(lef: Path, pin: str, dx: float, out: Path) -> Path:
    """Shift every RECT of ``pin`` in a LEF by ``dx`` um."""
    text = Path(lef).read_text()
    m = re.search(rf"(  PIN {pin}\n.*?  END {pin}\n)", text, re.S)
    if not m:
        raise ValueError(f"no PIN {pin} in {lef}")

    def shift(r: re.Match) -> str:
        a, b, c, d = (float(x) for x in r.group(1).split())
        return f"RECT {a + dx:.6f} {b:.6f} {c + dx:.6f} {d:.6f} ;"
    block = re.sub(r"RECT ([-\d. ]+?) ;", shift, m.group(1))
    out.write_text(text.replace(m.group(1), block))
    return out


def halve_delay(liberty: Path, table: str, out: Path) -> Path:
    """Halve every value of every ``table`` group (e.g. cell_rise) in a Liberty file."""
    text = Path(liberty).read_text()

    def halve(m: re.Match) -> str:
        body = re.sub(r"-?\d+\.\d+", lambda n: f"{float(n.group(0)) / 2:.6f}", m.group(2))
        return m.group(1) + body
    new, n = re.subn(rf"({table} \([^)]*\) \{{.*?values \()([^;]*;)", halve, text, flags=re.S)
    if n == 0:
        raise ValueError(f"no {table} table in {liberty}")
    out.write_text(new)
    return out


def _liberty_cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end (after its closing brace) of ``cell ("<cell>") { ... }`` in a Liberty
    text; braces are counted, Liberty strings of our files hold none."""
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not m:
        raise ValueError(f"no cell {cell}")
    depth = 0
    for k in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return m.start(), k + 1
    raise ValueError(f"cell {cell} is not closed")


def _set_liberty_attribute(text: str, name: str, value: str, where: str) -> str:
    """``text`` with the first simple attribute ``name : "..."`` set to ``value``; the damage
    must change it."""
    m = re.search(rf'(\b{name}\s*:\s*)"([^"]*)"', text)
    if not m:
        raise ValueError(f"no {name} in {where}")
    if m.group(2) == value:
        raise ValueError(f"{name} of {where} is {value!r} already: no damage")
    return text[:m.start()] + f'{m.group(1)}"{value}"' + text[m.end():]


def _write_liberty(text: str, liberty: Path, out: Path) -> Path:
    out = Path(out)
    if out.resolve() == Path(liberty).resolve():
        raise ValueError(f"damage writes a new file: {out} is its input")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def change_next_state(liberty: Path, cell: str, expr: str, out: Path) -> Path:
    """Set the next_state of ``cell``'s ff in a Liberty file to ``expr``."""
    text = Path(liberty).read_text()
    start, end = _liberty_cell_span(text, cell)
    body = _set_liberty_attribute(text[start:end], "next_state", expr, f"cell {cell} of {liberty}")
    return _write_liberty(text[:start] + body + text[end:], liberty, out)


def change_timing_sense(liberty: Path, out: Path, new: str = "positive_unate") -> Path:
    """Set the first timing_sense of a Liberty file to ``new``."""
    text = Path(liberty).read_text()
    return _write_liberty(_set_liberty_attribute(text, "timing_sense", new, str(liberty)),
                          liberty, out)


def change_time_unit(liberty: Path, out: Path, unit: str = "1ps") -> Path:
    """Set the time_unit of a Liberty file to ``unit`` (every time then reads 1000x off)."""
    text = Path(liberty).read_text()
    return _write_liberty(_set_liberty_attribute(text, "time_unit", unit, str(liberty)),
                          liberty, out)


def drop_liberty_cell(liberty: Path, cell: str, out: Path) -> Path:
    """A Liberty file without ``cell``'s group."""
    text = Path(liberty).read_text()
    start, end = _liberty_cell_span(text, cell)
    return _write_liberty(text[:start] + text[end:], liberty, out)


def copy_liberty_cell(liberty: Path, cell: str, new_name: str, out: Path) -> Path:
    """A Liberty file with a copy of ``cell``'s group, named ``new_name``, after it."""
    text = Path(liberty).read_text()
    start, end = _liberty_cell_span(text, cell)
    head = re.match(r'cell\s*\(\s*"?[^")]*"?\s*\)', text[start:end])
    copy = f'cell ("{new_name}")' + text[start + head.end():end]
    return _write_liberty(text[:end] + "\n" + copy + text[end:], liberty, out)


def change_verilog_function(verilog: Path, cell: str, expr: str, out: Path) -> Path:
    """A Verilog model file (a cell's or the library's) in which ``cell`` computes ``expr``
    instead of its threshold function (the model's ``next_q`` wire)."""
    from estrel.views.verilog import NEXT_Q
    text = Path(verilog).read_text()
    m = re.search(rf"^module {re.escape(cell)} \(.*?^endmodule", text, re.M | re.S)
    if not m:
        raise ValueError(f"no module {cell} in {verilog}")
    body, n = re.subn(rf"(wire {NEXT_Q} = )[^;]+;", rf"\g<1>{expr};", m.group(0))
    if n != 1 or body == m.group(0):
        raise ValueError(f"module {cell} of {verilog}: no {NEXT_Q} wire to change")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:m.start()] + body + text[m.end():])
    return out


# ----------------------------------------------------------------------------- netlist edits
# Damage on a Magic-extracted netlist (LVS or simulation flavour).  Devices are cards
#     X<n> d g s b sky130_fd_pr__nfet_01v8 ad=.. w=.. l=..
# possibly continued on ``+`` lines, and one net may be written in several of Magic's forms:
# its label (``XR``), in another case (ngspice folds case), an unlabelled ``a_291_957#``, and
# after ``extresist`` one terminal/branch of it (``XR.t3``, ``XR.n0``, ``a_291_957.t0``).
# Every edit finds its devices by net names in any of these forms, checks it found exactly
# what it expected, and rewrites only the cards it changes.

@dataclass(frozen=True)
class _Fet:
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


def _cards(lines: list[str]) -> list[tuple[int, int, list[str]]]:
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


def _fets(lines: list[str]) -> list[_Fet]:
    """Transistor cards: ``X``/``M`` with four terminals and a *fet* model."""
    fets = []
    for first, last, tok in _cards(lines):
        if tok[0][0] not in "XxMm":
            continue
        pos = [t for t in tok if "=" not in t]
        params = tuple(t for t in tok if "=" in t)
        if len(pos) != 6 or not re.search(r"[np]fet", pos[5], re.I):
            continue
        fets.append(_Fet(first, last, *pos, params))
    return fets


def _read_for_edit(netlist: Path, out: Path) -> list[str]:
    netlist, out = Path(netlist), Path(out)
    if out.resolve() == netlist.resolve():
        raise ValueError(f"damage writes a new file: {out} is its input")
    return netlist.read_text().splitlines()


def _write(lines: list[str], out: Path) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _replace_card(lines: list[str], fet: _Fet, new: list[str]) -> list[str]:
    return lines[:fet.first] + new + lines[fet.last + 1:]


def drop_fet(netlist: Path, out: Path, gate: str, node: str, *, expect: int,
             kind: str = "nfet") -> Path:
    """Remove one `kind` transistor ("nfet" or "pfet") whose gate is `gate` and one of whose
    source/drain terminals is `node`, after checking there are exactly `expect` such
    devices.  The first in the file goes: use it where the candidates are equal devices
    (bank fingers), or where `expect` is 1."""
    lines = _read_for_edit(netlist, out)
    g, n = node_key(gate), node_key(node)
    hits = [f for f in _fets(lines) if kind in f.model.lower() and node_key(f.g) == g
            and n in (node_key(f.d), node_key(f.s))]
    if len(hits) != expect:
        found = "; ".join(f.card() for f in hits) or "none"
        raise ValueError(f"{netlist}: expected {expect} {kind}s with gate {gate} on {node}, "
                         f"found {len(hits)}: {found}")
    merged = [f.name for f in hits if f.multiplicity != 1]
    if merged:
        raise ValueError(f"{netlist}: {merged} are merged devices (m != 1): one finger cannot "
                         "be dropped; extract without device merging")
    victim = hits[0]
    return _write(_replace_card(lines, victim, [f"* estrel damage: dropped {victim.card()}"]), out)


def drop_tiebreak(netlist: Path, out: Path, ref_node: str = "XR", ground: str = "VGND") -> Path:
    """The sense-amplifier cell without its half-unit tie-breaker.

    In estrel.circuits.sa the half unit is two unit fingers in series, both gated by VPWR:
    the one on `ref_node` whose other terminal is an inner node (not `ground`, unlike the
    reference units), and the one from that inner node to `ground`.  Both are removed,
    after checking that exactly one such chain exists, so the reference bank keeps its
    T - 1 units only: a sum of T - 1 then ties dead even.
    """
    lines = _read_for_edit(netlist, out)
    vpwr, ref, gnd = node_key("VPWR"), node_key(ref_node), node_key(ground)
    nfets = [f for f in _fets(lines) if "nfet" in f.model.lower() and node_key(f.g) == vpwr]
    heads = []
    for f in nfets:
        ends = {node_key(f.d), node_key(f.s)}
        if ref in ends and (ends - {ref}) and gnd not in ends:
            heads.append(f)
    if len(heads) != 1:
        found = "; ".join(f.card() for f in heads) or "none"
        raise ValueError(f"{netlist}: expected one VPWR-gated chain from {ref_node}, found "
                         f"{len(heads)}: {found}")
    head = heads[0]
    inner = ({node_key(head.d), node_key(head.s)} - {ref}).pop()
    tails = [f for f in nfets if f is not head and inner in (node_key(f.d), node_key(f.s))]
    if len(tails) != 1 or gnd not in (node_key(tails[0].d), node_key(tails[0].s)):
        raise ValueError(f"{netlist}: the tie-break chain from {ref_node} does not end on "
                         f"{ground} in one finger: {[f.card() for f in tails]}")
    for f in sorted([head, tails[0]], key=lambda f: -f.first):
        lines = _replace_card(lines, f, [f"* estrel damage: dropped {f.card()}"])
    # the chain's inner diffusion goes with it: its parasitic capacitors would leave a node
    # held by capacitors alone, which ngspice cannot solve
    for first, last, tok in reversed(_cards(lines)):
        if tok[0][0] in "Cc" and inner in (node_key(tok[1]), node_key(tok[2])):
            lines = lines[:first] + [f"* estrel damage: dropped {' '.join(tok)}"] + lines[last + 1:]
    return _write(lines, out)


def move_bank_finger(netlist: Path, out: Path, gate: str, from_node: str, to_node: str, *,
                     expect: int | None = None) -> Path:
    """Rewire one transistor gated by `gate` from `from_node` to `to_node` (e.g. an input
    finger of bank XL moved to the reference bank XR: an inner miswiring with every device
    still present).  The terminal on `from_node` is renamed; `to_node` must already be a
    net of the netlist.  With `expect`, the number of candidate devices is checked first.
    """
    lines = _read_for_edit(netlist, out)
    g, a, b = node_key(gate), node_key(from_node), node_key(to_node)
    if a == b:
        raise ValueError(f"move_bank_finger: from_node and to_node are one net ({from_node})")
    fets = _fets(lines)
    hits = [f for f in fets if node_key(f.g) == g and a in (node_key(f.d), node_key(f.s))]
    if not hits or (expect is not None and len(hits) != expect):
        want = "at least one" if expect is None else str(expect)
        found = "; ".join(f.card() for f in hits) or "none"
        raise ValueError(f"{netlist}: expected {want} device(s) with gate {gate} on {from_node}, "
                         f"found {len(hits)}: {found}")
    # connect to a node that exists: the bare net if the netlist has it (an LVS/C netlist;
    # a labelled net after extresist), else one device terminal of it (``.t<k>``: an
    # unlabelled net after extresist has no bare node), never a new spelling that would float
    words = {w for _, _, tok in _cards(lines) for w in tok[1:]}   # tok[0]: a card's name
    forms = sorted(w for w in words if "=" not in w and node_key(w) == b)
    if not forms:
        raise ValueError(f"{netlist}: no net {to_node} to move the finger to")

    def preference(w: str) -> tuple[int, str]:
        suffix = re.search(r"\.([tn])\d+$", w)
        return (0 if not suffix else 1 if suffix.group(1) == "t" else 2, w)
    target = min(forms, key=preference)
    victim = hits[0]
    if node_key(victim.d) == node_key(victim.s):
        raise ValueError(f"{netlist}: {victim.name} has both source and drain on {from_node}")
    side = "d" if node_key(victim.d) == a else "s"
    moved = victim.card(**{side: target})
    return _write(_replace_card(lines, victim, [
        f"* estrel damage: {victim.name} {side} moved from {getattr(victim, side)} to {target}",
        moved]), out)


def change_cdl_w(cdl: Path, out: Path, device: str | None = None, factor: float = 2.0) -> Path:
    """Multiply the w= of one transistor of a CDL (an M or X card with a w= parameter) by
    ``factor``: ``device`` by its card name, or else the first such card. Every connection
    stays; only a property changes, which LVS must report as a property error (a block run
    compares each cell as a subcircuit, where netgen still says "match uniquely")."""
    text = Path(cdl).read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()   # join continuation lines
    w_re = re.compile(r"(?<=\s)([wW]=)([0-9.eE+-]+)(u?)(?=\s|$)")
    hits = [k for k, ln in enumerate(lines)
            if ln[:1] in "MmXx" and w_re.search(ln)
            and (device is None or ln.split()[0] == device)]
    if not hits:
        raise ValueError(f"{cdl}: no transistor card with w= " + (f"named {device}" if device else ""))
    k = hits[0]
    old = lines[k]
    m = w_re.search(old)
    new_w = float(m.group(2)) * factor
    if new_w == float(m.group(2)):
        raise ValueError(f"change_cdl_w: factor {factor} leaves w={m.group(2)} as it is")
    lines[k] = old[:m.start()] + f"{m.group(1)}{new_w:.6g}{m.group(3)}" + old[m.end():]
    lines.insert(k, f"* estrel damage: {old.split()[0]} w={m.group(2)}{m.group(3)} -> {new_w:.6g}{m.group(3)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
