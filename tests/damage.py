"""Damaged copies of good views, test machinery: each must be caught by the check named in
CI.

Every function writes a new file and never touches its input.  Netlist damage reads and
edits cards with estrel.signoff.netcards, as the product's own netlist edit does.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from estrel.circuits.esmaj3pl import CHAIN
from estrel.signoff.netcards import (cards, fets, node_key, read_for_edit, replace_card,
                                     write_lines)
from estrel.signoff.pulsed_latch import LONG_EXTRA
from estrel.tech.technology import GDS


def _write_text(text: str, src: Path, out: Path) -> Path:
    """Write the damaged ``text`` of ``src`` to ``out``, never over ``src`` itself."""
    out = Path(out)
    if out.resolve() == Path(src).resolve():
        raise ValueError(f"damage writes a new file: {out} is its input")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _layout(gds: Path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return ly


@dataclass(frozen=True)
class SpacingRule:
    """A layer's minimum spacing as the generators draw it (value from
    :func:`estrel.tech.technology.rules`) and as both DRC decks name it."""
    layer: str
    space: float        # um
    width: float        # um, the layer's minimum width
    klayout: str        # category of sky130A_mr.drc
    magic: str          # rule name in Magic's sky130A deck, within its message text


def spacing_rules() -> dict[str, SpacingRule]:
    from estrel.tech.technology import rules
    r = rules()
    return {
        "li1": SpacingRule("li1", r.li_s, r.li_w, "li.3", "li.3"),
        "met1": SpacingRule("met1", r.met1_s, r.met1_w, "m1.2", "met1.2"),
        "poly": SpacingRule("poly", r.poly_s, r.poly_w, "poly.2", "poly.2"),
        "diff": SpacingRule("diff", r.diff_s, r.diff_w, "difftap.3", "diff/tap.3"),
    }


# A spacing cut's place qualifies only if its gap can be closed down to this far under the
# rule without disturbing anything else, so every gap from there up to the rule lands on one
# and the same place (the copy at the rule and the copy just under it differ there only).
CUT_DEPTH = 0.04        # um
_SEARCH = 1.0           # um beyond the rule: drawn gaps considered


@dataclass(frozen=True)
class SpacingCut:
    """A copy of a cell with one gap of ``layer`` set to ``gap``: the rectangle ``added``
    (um, x1 y1 x2 y2) on one shape's edge, facing the other shape's edge ``facing``."""
    gds: Path
    layer: str
    rule: float         # the layer's minimum spacing (um)
    drawn: float        # the gap as generated (um)
    gap: float          # the gap in the copy (um)
    added: tuple[float, float, float, float]
    facing: tuple[float, float, float, float]

    def where(self) -> str:
        f = ", ".join(f"{v:.3f}" for v in self.added)
        e = ", ".join(f"{v:.3f}" for v in self.facing)
        return (f"{self.layer} gap {self.drawn:.3f} -> {self.gap:.3f} um (rule "
                f"{self.rule:.3f}): added box ({f}) facing edge ({e})")


@dataclass(frozen=True)
class _Gap:
    """Two facing axis-parallel edges of distinct merged shapes ``a`` (to grow) and ``b``
    (indices into the merged polygons), in dbu: the edges lie at ``pos_a`` and ``pos_b``
    across the gap, and face each other along ``lo``..``hi``."""
    drawn: int
    a: int
    b: int
    vertical: bool      # the edges are vertical (the gap is measured along x)
    pos_a: int
    pos_b: int
    lo: int
    hi: int

    def added(self, gap: int):
        """The rectangle from a's edge to ``gap`` short of b's edge."""
        import klayout.db as db
        far = self.pos_b - (gap if self.pos_b > self.pos_a else -gap)
        u, v = sorted((self.pos_a, far))
        return db.Box(u, self.lo, v, self.hi) if self.vertical else db.Box(self.lo, u, self.hi, v)

    def between(self, gap: int):
        """The gap left by :meth:`added`: from its far side to b's edge."""
        import klayout.db as db
        far = self.pos_b - (gap if self.pos_b > self.pos_a else -gap)
        u, v = sorted((self.pos_b, far))
        return db.Box(u, self.lo, v, self.hi) if self.vertical else db.Box(self.lo, u, self.hi, v)

    def b_edge(self) -> tuple[int, int, int, int]:
        return ((self.pos_b, self.lo, self.pos_b, self.hi) if self.vertical
                else (self.lo, self.pos_b, self.hi, self.pos_b))


def _region(ly, cell, *names: str):
    import klayout.db as db
    reg = db.Region()
    for name in names:
        li = ly.find_layer(*GDS[name])
        if li is not None:
            reg += db.Region(cell.begin_shapes_rec(li))
    return reg.merged()


def _spacing_region(ly, cell, layer: str):
    """What the decks space-check for ``layer``: diffusion is spaced from tap as well
    (KLayout's difftap.3 checks diff OR tap)."""
    return _region(ly, cell, *(("diff", "tap") if layer == "diff" else (layer,)))


def _gaps(R, rule_dbu: int, search_dbu: int) -> tuple[list, list[_Gap]]:
    """The merged polygons of R and every gap between two of them wider than the rule (by
    at most ``search_dbu``) across facing axis-parallel edges, each offered both ways (either
    shape grown), narrowest first, then by place."""
    import klayout.db as db
    polys = list(R.each())

    def key(e) -> tuple:
        return tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y))))
    owner = {key(e): k for k, poly in enumerate(polys) for e in poly.each_edge()}
    out = set()
    for ep in R.isolated_check(rule_dbu + search_dbu, True, db.Metrics.Projection).each():
        k1, k2 = owner.get(key(ep.first)), owner.get(key(ep.second))
        if k1 is None or k2 is None or k1 == k2:
            continue
        for a, b, ka, kb in ((ep.first, ep.second, k1, k2), (ep.second, ep.first, k2, k1)):
            if a.p1.x == a.p2.x and b.p1.x == b.p2.x:
                vertical, pos_a, pos_b = True, a.p1.x, b.p1.x
                spans = (sorted((a.p1.y, a.p2.y)), sorted((b.p1.y, b.p2.y)))
            elif a.p1.y == a.p2.y and b.p1.y == b.p2.y:
                vertical, pos_a, pos_b = False, a.p1.y, b.p1.y
                spans = (sorted((a.p1.x, a.p2.x)), sorted((b.p1.x, b.p2.x)))
            else:
                continue
            lo, hi = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
            drawn = abs(pos_b - pos_a)
            if drawn > rule_dbu and hi > lo:
                out.add(_Gap(drawn, ka, kb, vertical, pos_a, pos_b, lo, hi))
    return polys, sorted(out, key=lambda c: (c.drawn, min(c.pos_a, c.pos_b), c.lo,
                                             c.vertical, c.pos_a))


def _keep_out(layer: str, ly, cell, um):
    """{reason: region}: where a rectangle added to ``layer`` must not reach, other layers
    grown by the rule margin each must keep (rules() values)."""
    from estrel.tech.technology import rules
    r = rules()
    licon = _region(ly, cell, "licon1")
    diffs = _region(ly, cell, "diff", "tap")
    if layer == "diff":
        pc = r.polylicon_psdm_s + r.impl_diff_enc   # licon.9 + psdm.5a, as Magic checks it
        return {f"within {r.poly_diff_s} of poly":
                _region(ly, cell, "poly").sized(um(r.poly_diff_s)),
                "over licon1": licon,
                f"within {pc} of a poly contact": (licon - diffs).sized(um(pc))}
    if layer == "poly":
        # npc is not kept out: its rules (npc.1/2, licon.4, licon.6) concern npc and poly
        # contacts, which added poly does not change, and Magic draws its own npc
        return {f"within {r.poly_diff_s} of diffusion": diffs.sized(um(r.poly_diff_s)),
                "over licon1": licon}
    return {}


def _enclosure_refusal(layer: str, grown, x, ly, cell, um) -> str | None:
    """Why the rectangle ``x`` added to diffusion polygon ``grown`` would not be enclosed as
    the grown shape is (its implant, nwell, or kept off nwell); None if it would."""
    import klayout.db as db
    from estrel.tech.technology import rules
    if layer != "diff":
        return None
    r = rules()
    X, own = db.Region(x), db.Region(grown)
    for impl in ("nsdm", "psdm"):
        reg = _region(ly, cell, impl)
        if not (own & reg).is_empty():
            if not (X.sized(um(r.impl_diff_enc)) - reg).is_empty():
                return f"added diffusion not enclosed by {impl} by {r.impl_diff_enc}"
            break
    else:
        return "grown diffusion has no implant"
    nwell = _region(ly, cell, "nwell")
    if not (own & nwell).is_empty():
        if not (X.sized(um(r.nwell_pdiff_enc)) - nwell).is_empty():
            return f"added p-diffusion not enclosed by nwell by {r.nwell_pdiff_enc}"
    elif not (X.sized(um(r.nwell_ndiff_s)) & nwell).is_empty():
        return f"added n-diffusion within {r.nwell_ndiff_s} of nwell"
    return None


def _free_spans(c: _Gap, depth: int, keep_out) -> list[_Gap]:
    """``c`` cut to the stretches of its edges where the rectangle closing the gap to
    ``depth`` meets none of the ``keep_out`` regions (the whole of ``c`` if it meets none)."""
    import klayout.db as db
    strip = c.added(depth)
    blocked = []
    for reg in keep_out.values():
        for p in (reg & db.Region(strip)).each():
            bb = p.bbox()
            blocked.append((bb.bottom, bb.top) if c.vertical else (bb.left, bb.right))
    spans, at = [], c.lo
    for u, v in sorted(blocked) + [(c.hi, c.hi)]:
        if u > at:
            spans.append((at, u))
        at = max(at, v)
    return [_Gap(c.drawn, c.a, c.b, c.vertical, c.pos_a, c.pos_b, u, v) for u, v in spans]


def _sets_one_gap(R, polys, c: _Gap, g: int, rule_dbu: int) -> str | None:
    """Why R with ``c.added(g)`` added is not R with the gap of ``c`` set to ``g``: shapes
    joined, the rule to a third shape not kept, something closer than ``g``, the gap not
    exactly ``g`` at the place, or something under the rule elsewhere (None if it is)."""
    import klayout.db as db
    X = db.Region(c.added(g))
    R2 = (R + X).merged()
    if R2.count() != R.count():
        return "added shape joins another shape"
    others = db.Region()
    for k, p in enumerate(polys):
        if k not in (c.a, c.b):
            others.insert(p)
    if not (X.sized(rule_dbu) & others).is_empty():
        return "added shape within the rule of a third shape"
    if not R2.space_check(g).is_empty():
        return "something closer than the gap"
    site = c.between(g).enlarged(1, 1)
    at_gap = [ep for ep in R2.space_check(g + 1).each() if ep.bbox().inside(site)]
    if not at_gap or any(ep.distance() != g for ep in at_gap):
        return "gap not exactly set at the place"
    if any(not ep.bbox().inside(site) or ep.distance() != g
           for ep in R2.space_check(rule_dbu).each()):
        return "closer than the rule elsewhere"
    return None


class _Layer:
    """One layer of a cell as the spacing cut sees it (dbu): the merged shapes the decks
    space-check, what added shapes must keep out of, the cell's outside."""

    def __init__(self, gds: Path, top: str, layer: str):
        import klayout.db as db
        from estrel.signoff.harness import cell_boundary
        self.layer, self.rule = layer, spacing_rules()[layer]
        self.ly = _layout(gds)
        self.cell = self.ly.cell(top)
        if self.cell is None:
            raise ValueError(f"{gds} has no cell {top}")
        self.space = self.um(self.rule.space)
        self.R = _spacing_region(self.ly, self.cell, layer)
        if not self.R.space_check(self.space).is_empty():
            raise ValueError(f"spacing cut: {top} breaks the {layer} spacing rule as drawn")
        box = cell_boundary(self.ly, self.cell)
        self.outside = db.Region(box.enlarged(self.um(10), self.um(10))) - db.Region(box)
        self.own = _region(self.ly, self.cell, layer)
        self.keep_out = _keep_out(layer, self.ly, self.cell, self.um)
        self.polys, self.gaps = _gaps(self.R, self.space, self.um(_SEARCH))

    def um(self, v: float) -> int:
        return int(round(v / self.ly.dbu))

    def refusal(self, c: _Gap, depth: int) -> str | None:
        """Why closing ``c`` to ``depth`` (dbu) is refused; None if it is not."""
        import klayout.db as db
        if depth >= c.drawn:
            return "gap not narrower than drawn"
        if c.hi - c.lo < self.um(self.rule.width):
            return "facing stretch shorter than the layer's width"
        a, b = db.Region(self.polys[c.a]), db.Region(self.polys[c.b])
        if (a - self.own).count() or (b - self.own).count():
            return f"not two {self.layer} shapes"
        x = db.Region(c.added(depth))
        # nothing beyond the cell's edge (a tap, a neighbour) comes nearer than to the two
        # shapes already
        if not ((x.sized(self.space) & self.outside) - (a + b).sized(self.space)).is_empty():
            return "added shape nearer the cell's edge than the two shapes"
        for why, reg in self.keep_out.items():
            if not (x & reg).is_empty():
                return "added shape " + why
        return (_enclosure_refusal(self.layer, self.polys[c.a], c.added(depth), self.ly,
                                   self.cell, self.um)
                or _sets_one_gap(self.R, self.polys, c, depth, self.space))


def spacing_sites(gds: Path, top: str, layer: str):
    """Every place :func:`spacing_cut` considers for ``layer`` in ``top``, in its order,
    with the reason it is refused (None: it qualifies): a :class:`_Gap` in dbu."""
    lay = _Layer(gds, top, layer)
    deepest = lay.um(lay.rule.space - CUT_DEPTH)
    for whole in lay.gaps:
        spans = _free_spans(whole, deepest, lay.keep_out)
        if not spans:
            yield whole, "added shape blocked along the whole stretch"
        for c in spans:
            yield c, lay.refusal(c, deepest) or lay.refusal(c, lay.space)


def spacing_cut(gds: Path, top: str, layer: str, out: Path, gap: float) -> SpacingCut:
    """A copy of ``top`` in which one gap between two distinct shapes of ``layer`` (li1,
    met1, poly or diff) is exactly ``gap`` um and nothing else is changed.

    The place does not depend on ``gap`` (:func:`spacing_sites`): the narrowest drawn gap
    wider than the layer's rule across two facing axis-parallel edges (then the lowest,
    leftmost) that a rectangle on one shape's edge, spanning the two edges' common stretch,
    can close to the rule and to CUT_DEPTH under it without joining shapes, coming within
    the rule of a third shape, coming nearer the cell's edge than the two shapes, or
    breaking another layer's rule (:func:`_keep_out`, :func:`_enclosure_refusal`: implant
    and nwell enclosure of diffusion, poly/diffusion spacing, contacts).  Where another
    layer is in the way along part of the stretch, the free parts of it are tried, lowest
    first.  So a copy at the rule and one under it differ in that gap only.

    The copy is checked before it is written: on ``layer`` (diffusion with tap) nothing is
    closer than ``gap``, the gap is ``gap`` at the place, and nothing elsewhere is closer
    than the rule.  Raises ValueError if no place qualifies, or ``gap`` is off the 0.005 um
    grid, deeper than CUT_DEPTH under the rule, or cannot be set at the place.
    """
    lay = _Layer(gds, top, layer)
    g = lay.um(gap)
    if g % lay.um(0.005) or abs(g * lay.ly.dbu - gap) > 1e-9:
        raise ValueError(f"spacing cut: gap {gap} is not on the 0.005 um grid")
    if g < lay.um(lay.rule.space - CUT_DEPTH):
        raise ValueError(f"spacing cut: gap {gap} is more than {CUT_DEPTH} um under the "
                         f"{layer} rule {lay.rule.space}")
    refused: dict[str, int] = {}
    for c, why in spacing_sites(gds, top, layer):
        if why:
            refused[why] = refused.get(why, 0) + 1
            continue
        why = lay.refusal(c, g)
        if why:
            raise ValueError(f"spacing cut: {layer} gap {gap} of {top} cannot be set at "
                             f"{c}: {why}")
        x = c.added(g)
        lay.cell.shapes(lay.ly.layer(*GDS[layer])).insert(x)
        lay.ly.write(str(out))
        d = lay.ly.dbu
        return SpacingCut(Path(out), layer, lay.rule.space, c.drawn * d, gap,
                          (x.left * d, x.bottom * d, x.right * d, x.top * d),
                          tuple(v * d for v in c.b_edge()))
    raise ValueError(f"spacing cut: no {layer} gap of {top} qualifies "
                     f"(refused: {refused or 'no gap wider than the rule'})")


@dataclass(frozen=True)
class SoleContact:
    """A contact whose removal splits its net into parts LVS sees: ``parts`` describes each
    (its pin labels, or the device terminals it holds)."""
    layer: str                                  # "licon1" or "mcon"
    box: tuple[float, float, float, float]      # um, x1 y1 x2 y2
    parts: tuple[str, ...]

    def where(self) -> str:
        b = ", ".join(f"{v:.3f}" for v in self.box)
        return f"{self.layer} ({b}) joins " + " and ".join(self.parts)


class _Nodes:
    """Union-find over conductor pieces."""

    def __init__(self, n: int):
        self.up = list(range(n))

    def find(self, a: int) -> int:
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a: int, b: int) -> None:
        self.up[self.find(a)] = self.find(b)


def sole_contacts(gds: Path, top: str) -> list[SoleContact]:
    """Every contact (licon1, then mcon; each by its lowest, then leftmost corner) that is
    the only connection between two parts of its net which LVS tells apart, found from the
    drawn shapes of a flat cell: the conductors are diffusion cut by poly (source/drain
    terminals), tap, poly (a gate where it crosses diffusion), li1 and met1 (with their pin
    shapes); a part counts if it holds a source/drain, a gate or a pin label.  A tap or a
    shape no device and no pin reaches does not count: cutting it off changes nothing LVS
    compares."""
    import klayout.db as db
    ly = _layout(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top}")
    if cell.child_cells():
        raise ValueError(f"{top} in {gds} is not flat: contacts of its children are not read")
    d = ly.dbu

    def shapes(*names):
        return _region(ly, cell, *names)
    diff, poly = shapes("diff"), shapes("poly")
    texts = {}
    for name in ("li1", "met1"):
        li = ly.find_layer(*GDS[f"{name}.label"])
        texts[name] = [] if li is None else [
            (s.text_string, s.text.trans.disp) for s in cell.shapes(li).each(db.Shapes.STexts)]

    def at(p) -> str:
        c = p.bbox().center()
        return f"({c.x * d:.3f}, {c.y * d:.3f})"

    def pin(name):
        def what(p):
            hits = sorted(t for t, pt in texts[name] if p.inside(pt))
            return f"pin {'/'.join(hits)}" if hits else None
        return what
    # (conductor, its merged shapes, what a piece of it holds for LVS or None)
    conductors = [
        ("diff", diff - poly, lambda p: f"source/drain at {at(p)}"),
        ("tap", shapes("tap"), lambda p: None),
        ("poly", poly, lambda p: f"gate at {at(p)}" if (db.Region(p) & diff).count() else None),
        ("li1", shapes("li1", "li1.pin"), pin("li1")),
        ("met1", shapes("met1", "met1.pin"), pin("met1")),
    ]
    pieces: list[tuple[object, str | None]] = []
    groups: dict[str, list[int]] = {}
    for name, region, what in conductors:
        groups[name] = []
        for p in region.each():
            groups[name].append(len(pieces))
            pieces.append((db.Region(p), what(p)))
    # the conductors each contact joins: (below, above)
    below = {"licon1": ("diff", "tap", "poly"), "mcon": ("li1",)}
    above = {"licon1": ("li1",), "mcon": ("met1",)}
    contacts = []
    for layer in ("licon1", "mcon"):
        li = ly.find_layer(*GDS[layer])
        boxes = [] if li is None else sorted(
            (s.bbox() for s in cell.shapes(li).each()), key=lambda b: (b.bottom, b.left))
        for b in boxes:
            cut = db.Region(b)
            touch = [[i for g in side[layer] for i in groups[g]
                      if not (pieces[i][0] & cut).is_empty()] for side in (below, above)]
            contacts.append((layer, b, touch[0] + touch[1], all(touch)))
    out = []
    for c, (layer, b, nodes, joins) in enumerate(contacts):
        if not joins:
            continue
        u = _Nodes(len(pieces))
        for e, (_, _, others, _) in enumerate(contacts):
            if e != c:
                for i in others[1:]:
                    u.join(others[0], i)
        # the net this contact belongs to, split into its parts without it
        parts = {}
        net = {u.find(i) for i in nodes}
        for i in range(len(pieces)):
            if u.find(i) in net and pieces[i][1]:
                parts.setdefault(u.find(i), []).append(pieces[i][1])
        if len(net) > 1 and len(parts) > 1:
            out.append(SoleContact(layer, (b.left * d, b.bottom * d, b.right * d, b.top * d),
                                   tuple(", ".join(sorted(v)[:3]) for v in parts.values())))
    return out


def remove_contact(gds: Path, top: str, contact: SoleContact, out: Path) -> Path:
    """A copy of the cell without the contact ``contact`` (:func:`sole_contacts`)."""
    import klayout.db as db
    ly = _layout(gds)
    cell = ly.cell(top)
    li = ly.layer(*GDS[contact.layer])
    box = db.DBox(*contact.box).to_itype(ly.dbu)
    hits = [s for s in cell.shapes(li).each() if s.bbox() == box]
    if len(hits) != 1:
        raise ValueError(f"expected one {contact.layer} at {contact.box}, found {len(hits)}")
    cell.shapes(li).erase(hits[0])
    ly.write(str(out))
    return out


def cut_precharge(netlist: Path, out: Path) -> Path:
    """Cut the TSPC's dynamic node Y off its precharge device: the pfet with gate CLK and a
    terminal on VPWR gets its other terminal renamed to a dangling net."""
    lines = read_for_edit(netlist, out)
    clk, vpwr = node_key("CLK"), node_key("VPWR")
    hits = [f for f in fets(lines) if "pfet" in f.model.lower() and node_key(f.g) == clk
            and vpwr in (node_key(f.d), node_key(f.s))]
    if len(hits) != 1:
        raise ValueError(f"expected one clocked precharge pfet on VPWR in {netlist}, found {len(hits)}")
    victim = hits[0]
    side = "s" if node_key(victim.d) == vpwr else "d"
    return write_lines(replace_card(lines, victim, [
        f"* estrel damage: {victim.name} {side} {getattr(victim, side)} cut to y_cut",
        victim.card(**{side: "y_cut"})]), out)


def _gated_by(lines: list[str], netlist: Path, gate: str):
    """The transistor cards gated by ``gate`` (any of Magic's forms of the net), last first
    (so that replacing one keeps the line numbers of the others); at least one."""
    hits = [f for f in fets(lines) if node_key(f.g) == node_key(gate)]
    if not hits:
        raise ValueError(f"{netlist}: no transistor gated by {gate}")
    return sorted(hits, key=lambda f: f.first, reverse=True)


def _regated(lines: list[str], netlist: Path, gate: str, new: str) -> list[str]:
    """Every transistor gated by ``gate`` gated by ``new`` instead."""
    for f in _gated_by(lines, netlist, gate):
        lines = replace_card(lines, f, [f"* estrel damage: {f.name} gate {f.g} -> {new}",
                                        f.card(g=new)])
    return lines


def chain_cut(netlist: Path, out: Path) -> Path:
    """The pulsed latch's delay chain cut to one stage: the devices gated by the chain's end
    (CLKDB, the NAND that makes PB) take the first stage's output (C1) instead.  C1 must be
    a net of the netlist as written (the cell's probe names it)."""
    _, first, _, last = CHAIN
    lines = read_for_edit(netlist, out)
    if first not in {w for _, _, tok in cards(lines) for w in tok[1:]}:
        raise ValueError(f"{netlist}: no net {first}: the cell's probes must name it")
    return write_lines(_regated(lines, netlist, last, first), out)


def chain_lengthened(netlist: Path, out: Path, extra: int = LONG_EXTRA) -> Path:
    """The pulsed latch's delay chain lengthened: ``extra`` (even) inverters (w 0.42 / 0.64,
    l 0.15) inserted between the chain's end (CLKDB) and the devices it gates, so the pulse
    is that much wider."""
    if extra % 2:
        raise ValueError("an even number of inverters keeps CLKDB's sense")
    last = CHAIN[-1]
    late = f"{last}_LATE"
    lines = _regated(read_for_edit(netlist, out), netlist, last, late)
    nodes = [last] + [f"{last}_X{k}" for k in range(1, extra)] + [late]
    added = [f"* estrel damage: {extra} inverters from {last} to {late}"]
    for k, (a, y) in enumerate(zip(nodes, nodes[1:])):
        added += [f"XLONGN{k} {y} {a} VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                  f"XLONGP{k} {y} {a} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15"]
    ends = [i for i, l in enumerate(lines) if l.strip().lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{netlist}: no .ends to insert the inverters before")
    lines[ends[-1]:ends[-1]] = added
    return write_lines(lines, out)


def chain_tied_high(netlist: Path, out: Path) -> Path:
    """The pulsed latch's delay chain's end tied high: the devices gated by CLKDB (the NAND
    that makes PB) take VPWR instead, so PB is the inverse of the buffered clock and the
    pulse lasts as long as CLK is high: a latch open while CLK is high, not a register."""
    last = CHAIN[-1]
    return write_lines(_regated(read_for_edit(netlist, out), netlist, last, "VPWR"), out)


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
    return _write_text(text.replace(m.group(1), block), lef, out)


def halve_delay(liberty: Path, table: str, out: Path) -> Path:
    """Halve every value of every ``table`` group (e.g. cell_rise) in a Liberty file."""
    text = Path(liberty).read_text()

    def halve(m: re.Match) -> str:
        body = re.sub(r"-?\d+\.\d+", lambda n: f"{float(n.group(0)) / 2:.6f}", m.group(2))
        return m.group(1) + body
    new, n = re.subn(rf"({table} \([^)]*\) \{{.*?values \()([^;]*;)", halve, text, flags=re.S)
    if n == 0:
        raise ValueError(f"no {table} table in {liberty}")
    return _write_text(new, liberty, out)


def _liberty_cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end (after its closing brace) of ``cell ("<cell>") { ... }`` in a Liberty
    text; braces are counted, Liberty strings of our files hold none."""
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not m:
        raise ValueError(f"no cell {cell}")
    return _brace_span(text, m)


def _set_liberty_attribute(text: str, name: str, value: str, where: str) -> str:
    """``text`` with the first simple attribute ``name : "..."`` set to ``value``; the damage
    must change it."""
    m = re.search(rf'(\b{name}\s*:\s*)"([^"]*)"', text)
    if not m:
        raise ValueError(f"no {name} in {where}")
    if m.group(2) == value:
        raise ValueError(f"{name} of {where} is {value!r} already: no damage")
    return text[:m.start()] + f'{m.group(1)}"{value}"' + text[m.end():]


def change_next_state(liberty: Path, cell: str, expr: str, out: Path) -> Path:
    """Set the next_state of ``cell``'s ff in a Liberty file to ``expr``."""
    text = Path(liberty).read_text()
    start, end = _liberty_cell_span(text, cell)
    body = _set_liberty_attribute(text[start:end], "next_state", expr, f"cell {cell} of {liberty}")
    return _write_text(text[:start] + body + text[end:], liberty, out)


def change_timing_sense(liberty: Path, out: Path, new: str = "positive_unate") -> Path:
    """Set the first timing_sense of a Liberty file to ``new``."""
    text = Path(liberty).read_text()
    return _write_text(_set_liberty_attribute(text, "timing_sense", new, str(liberty)),
                          liberty, out)


def change_time_unit(liberty: Path, out: Path, unit: str = "1ps") -> Path:
    """Set the time_unit of a Liberty file to ``unit`` (every time then reads 1000x off)."""
    text = Path(liberty).read_text()
    return _write_text(_set_liberty_attribute(text, "time_unit", unit, str(liberty)),
                          liberty, out)


def drop_liberty_cell(liberty: Path, cell: str, out: Path) -> Path:
    """A Liberty file without ``cell``'s group."""
    text = Path(liberty).read_text()
    start, end = _liberty_cell_span(text, cell)
    return _write_text(text[:start] + text[end:], liberty, out)


def copy_liberty_cell(liberty: Path, cell: str, new_name: str, out: Path) -> Path:
    """A Liberty file with a copy of ``cell``'s group, named ``new_name``, after it."""
    text = Path(liberty).read_text()
    start, end = _liberty_cell_span(text, cell)
    head = re.match(r'cell\s*\(\s*"?[^")]*"?\s*\)', text[start:end])
    copy = f'cell ("{new_name}")' + text[start + head.end():end]
    return _write_text(text[:end] + "\n" + copy + text[end:], liberty, out)


def _brace_span(text: str, m: re.Match) -> tuple[int, int]:
    """Start and end (after its closing brace) of the group whose opening brace ``m`` ends."""
    depth = 0
    for k in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return m.start(), k + 1
    raise ValueError("group is not closed")


def _pin_span(text: str, pin: str, where: str) -> tuple[int, int]:
    m = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{', text)
    if not m:
        raise ValueError(f"no pin {pin} in {where}")
    return _brace_span(text, m)


def swap_liberty_tables(liberty: Path, a: str, b: str, out: Path, group: str = "timing") -> Path:
    """Every ``group`` group's ``a`` and ``b`` tables (e.g. a timing group's cell_rise and
    cell_fall, an internal_power group's rise_power and fall_power) with their values
    swapped."""
    text = Path(liberty).read_text()
    parts, at, n = [], 0, 0
    for m in re.finditer(rf"\b{group}\s*\(\s*\)\s*\{{", text):
        start, end = _brace_span(text, m)
        body = text[start:end]
        vals = {}
        for name in (a, b):
            t = re.search(rf"\b{name}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\(([^;]*)\);", body)
            vals[name] = t
        if vals[a] and vals[b]:
            (x, y) = sorted((vals[a], vals[b]), key=lambda t: t.start(1))
            body = (body[:x.start(1)] + y.group(1) + body[x.end(1):y.start(1)] + x.group(1)
                    + body[y.end(1):])
            n += 1
        parts += [text[at:start], body]
        at = end
    if n == 0:
        raise ValueError(f"no {group} group with both {a} and {b} in {liberty}")
    return _write_text("".join(parts) + text[at:], liberty, out)


def replace_setup_with_hold(liberty: Path, pin: str, out: Path) -> Path:
    """``pin``'s setup_rising tables replaced by its hold_rising tables (the timing type kept)."""
    text = Path(liberty).read_text()
    ps, pe = _pin_span(text, pin, str(liberty))
    groups = {}
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text[ps:pe]):
        start, end = _brace_span(text[ps:pe], m)
        tt = re.search(r'timing_type\s*:\s*"(\w+)"', text[ps + start:ps + end])
        groups[tt.group(1) if tt else ""] = (ps + start, ps + end)
    if "setup_rising" not in groups or "hold_rising" not in groups:
        raise ValueError(f"pin {pin} of {liberty} lacks a setup_rising or hold_rising group")
    hs, he = groups["hold_rising"]
    ss, se = groups["setup_rising"]
    new = text[hs:he].replace('"hold_rising"', '"setup_rising"')
    return _write_text(text[:ss] + new + text[se:], liberty, out)


def set_constraint_value(liberty: Path, pin: str, timing_type: str, table: str, i: int, j: int,
                         value_ns: float, out: Path) -> Path:
    """``pin``'s ``timing_type`` (setup_rising, hold_rising) ``table`` (rise_constraint,
    fall_constraint) with its value at (index_1 i, index_2 j) set to ``value_ns``: what a
    characterizer that measured that one point differently would write."""
    text = Path(liberty).read_text()
    ps, pe = _pin_span(text, pin, str(liberty))
    for m in re.finditer(r"\btiming\s*\(\s*\)\s*\{", text[ps:pe]):
        start, end = _brace_span(text[ps:pe], m)
        body = text[ps + start:ps + end]
        if f'"{timing_type}"' not in body:
            continue
        t = re.search(rf"\b{table}\s*\([^)]*\)\s*\{{[^}}]*?values\s*\(([^;]*)\);", body)
        if t is None:
            break
        rows = list(re.finditer(r'"([^"]*)"', t.group(1)))
        cells = rows[i].group(1).split(",") if 0 <= i < len(rows) else []
        if not 0 <= j < len(cells):
            raise ValueError(f"{liberty}: {pin} {timing_type} {table} has no point ({i}, {j})")
        cells[j] = (" " if j else "") + f"{value_ns:.6f}"
        at = ps + start + t.start(1)
        return _write_text(text[:at + rows[i].start(1)] + ",".join(cells)
                           + text[at + rows[i].end(1):], liberty, out)
    raise ValueError(f"{liberty}: pin {pin} has no {timing_type} {table}")


def scale_pin_capacitance(liberty: Path, pin: str, factor: float, out: Path) -> Path:
    """``pin``'s capacitance, rise_capacitance and fall_capacitance times ``factor``."""
    text = Path(liberty).read_text()
    ps, pe = _pin_span(text, pin, str(liberty))
    body, n = re.subn(r"(\b(?:rise_|fall_)?capacitance\s*:\s*)(-?[\d.]+(?:[eE][-+]?\d+)?)",
                      lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6f}", text[ps:pe])
    if n == 0:
        raise ValueError(f"pin {pin} of {liberty} has no capacitance")
    return _write_text(text[:ps] + body + text[pe:], liberty, out)


def scale_internal_power(liberty: Path, pin: str, factor: float, out: Path) -> Path:
    """Every value of ``pin``'s internal_power tables times ``factor``."""
    text = Path(liberty).read_text()
    ps, pe = _pin_span(text, pin, str(liberty))
    parts, at = [], ps
    for m in re.finditer(r"\binternal_power\s*\(\s*\)\s*\{", text[ps:pe]):
        start, end = _brace_span(text[ps:pe], m)
        group = re.sub(r'(values\s*\()([^;]*)(;)', lambda v: v.group(1) + re.sub(
            r"-?\d+\.\d+", lambda n: f"{float(n.group(0)) * factor:.9f}", v.group(2)) + v.group(3),
            text[ps + start:ps + end])
        parts += [text[at:ps + start], group]
        at = ps + end
    if not parts:
        raise ValueError(f"pin {pin} of {liberty} has no internal_power")
    return _write_text(text[:ps] + "".join(parts) + text[at:], liberty, out)


def datasheet_clock_only_mean(sheet: Path, column: str, out: Path) -> Path:
    """A datasheet whose clock-only energies of ``column`` (Q = 0, Q = 1 and the worst) all
    read the mean of the Q = 0 and Q = 1 cases: a mean where the worst case belongs."""
    lines = Path(sheet).read_text().splitlines()
    head = next(i for i, l in enumerate(lines) if l.startswith("| Figure | Unit |"))
    cols = [c.strip() for c in lines[head].strip().strip("|").split("|")]
    k = cols.index(column)
    rows = [i for i, l in enumerate(lines) if l.startswith("| Energy per cycle, clock only")]
    cells = {i: [c.strip() for c in lines[i].strip().strip("|").split("|")] for i in rows}
    q = [float(cells[i][k]) for i in rows if re.search(r"Q = [01]\b", cells[i][0])]
    if len(q) != 2:
        raise ValueError(f"{sheet}: want the Q = 0 and Q = 1 clock-only rows, found {len(q)}")
    mean = f"{sum(q) / 2:.1f}"
    if all(cells[i][k] == mean for i in rows):
        raise ValueError(f"{sheet}: the clock-only rows of {column} read the mean already")
    for i in rows:
        cells[i][k] = mean
        lines[i] = "| " + " | ".join(cells[i]) + " |"
    return _write_text("\n".join(lines) + "\n", sheet, out)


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
    return _write_text(text[:m.start()] + body + text[m.end():], verilog, out)


def drop_fet(netlist: Path, out: Path, gate: str, node: str, *, expect: int,
             kind: str = "nfet") -> Path:
    """Remove one `kind` transistor ("nfet" or "pfet") whose gate is `gate` and one of whose
    source/drain terminals is `node`, after checking there are exactly `expect` such
    devices.  The first in the file goes: use it where the candidates are equal devices
    (bank fingers), or where `expect` is 1."""
    lines = read_for_edit(netlist, out)
    g, n = node_key(gate), node_key(node)
    hits = [f for f in fets(lines) if kind in f.model.lower() and node_key(f.g) == g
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
    return write_lines(replace_card(lines, victim, [f"* estrel damage: dropped {victim.card()}"]), out)


def move_bank_finger(netlist: Path, out: Path, gate: str, from_node: str, to_node: str, *,
                     expect: int | None = None) -> Path:
    """Rewire one transistor gated by `gate` from `from_node` to `to_node` (e.g. an input
    finger of bank XL moved to the reference bank XR: an inner miswiring with every device
    still present).  The terminal on `from_node` is renamed; `to_node` must already be a
    net of the netlist.  With `expect`, the number of candidate devices is checked first.
    """
    lines = read_for_edit(netlist, out)
    g, a, b = node_key(gate), node_key(from_node), node_key(to_node)
    if a == b:
        raise ValueError(f"move_bank_finger: from_node and to_node are one net ({from_node})")
    devices = fets(lines)
    hits = [f for f in devices if node_key(f.g) == g and a in (node_key(f.d), node_key(f.s))]
    if not hits or (expect is not None and len(hits) != expect):
        want = "at least one" if expect is None else str(expect)
        found = "; ".join(f.card() for f in hits) or "none"
        raise ValueError(f"{netlist}: expected {want} device(s) with gate {gate} on {from_node}, "
                         f"found {len(hits)}: {found}")
    # connect to a node that exists: the bare net if the netlist has it (an LVS/C netlist;
    # a labelled net after extresist), else one device terminal of it (``.t<k>``: an
    # unlabelled net after extresist has no bare node), never a new spelling that would float
    words = {w for _, _, tok in cards(lines) for w in tok[1:]}   # tok[0]: a card's name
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
    return write_lines(replace_card(lines, victim, [
        f"* estrel damage: {victim.name} {side} moved from {getattr(victim, side)} to {target}",
        moved]), out)


def change_cdl_w(cdl: Path, out: Path, device: str | None = None, factor: float = 2.0) -> Path:
    """Multiply the w= of one transistor of a CDL by ``factor``: ``device`` by its card name,
    or else the first transistor card (see :func:`change_cdl_size`)."""
    return change_cdl_size(cdl, out, "w", factor, device).cdl


@dataclass(frozen=True)
class SizeChange:
    """A CDL copy with one transistor's W or L changed: ``prop`` of ``device`` went from
    ``old`` to ``new`` (um, as written in the copy)."""
    cdl: Path
    device: str
    prop: str       # "w" or "l"
    old: float
    new: float

    @property
    def factor(self) -> float:
        return self.new / self.old


def _size_text(value: float) -> str:
    """``value`` with enough digits to read back as itself (to 1e-12 relative): a copy off
    by a tolerance's fraction must not be rounded back towards the original when printed,
    as the CDL writer's four digits would."""
    text = f"{value:.12g}"
    if abs(float(text) - value) > 1e-12 * abs(value):
        raise ValueError(f"{value!r} does not survive printing as {text}")
    return text


def change_cdl_size(cdl: Path, out: Path, prop: str, factor: float,
                    device: str | None = None) -> SizeChange:
    """A copy of a CDL with the ``prop`` (``"w"`` or ``"l"``) of one transistor times
    ``factor``: ``device`` by its card name, or else the first transistor card.  Every
    connection stays; only a property changes, which LVS must report as a property error
    once the change is past netgen's tolerance (a block run compares each cell as a
    subcircuit, where netgen still says "match uniquely").  The value is written with as
    many digits as it needs (:func:`_size_text`: it reads back as the original times
    ``factor`` to 1e-12)."""
    prop = prop.lower()
    if prop not in ("w", "l"):
        raise ValueError(f"change_cdl_size: prop {prop!r} is neither w nor l")
    lines = read_for_edit(cdl, out)
    hits = [f for f in fets(lines) if device is None or f.name == device]
    if not hits:
        raise ValueError(f"{cdl}: no transistor card" + (f" named {device}" if device else ""))
    victim = hits[0]
    keys = [k for k, p in enumerate(victim.params) if p.split("=", 1)[0].lower() == prop]
    if len(keys) != 1:
        raise ValueError(f"{cdl}: {victim.name} has {len(keys)} {prop}= parameters")
    k = keys[0]
    name, value = victim.params[k].split("=", 1)
    old = float(value.rstrip("uU"))     # a unit suffix stays as it was
    unit = value[len(value.rstrip("uU")):]
    text = _size_text(old * factor)
    new = float(text)
    if new == old:
        raise ValueError(f"change_cdl_size: factor {factor} leaves {prop}={value} as it is")
    params = victim.params[:k] + (f"{name}={text}{unit}",) + victim.params[k + 1:]
    from dataclasses import replace
    card = replace(victim, params=params).card()
    written = write_lines(replace_card(lines, victim, [
        f"* estrel damage: {victim.name} {prop}={value} -> {text}{unit} (x{factor:g})", card]), out)
    return SizeChange(Path(written), victim.name, prop, old, new)


def swap_subckt_ports(cdl: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """A copy of a CDL with ports ``a`` and ``b`` of ``.subckt cell`` trading places in its
    port list (the devices inside keep their nets)."""
    lines = read_for_edit(cdl, out)
    for first, last, tok in cards(lines):
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = tok[2:]
            if a == b or a not in ports or b not in ports:
                raise ValueError(f"{cdl}: .subckt {cell} {' '.join(ports)} has not both {a} and {b}")
            i, j = ports.index(a), ports.index(b)
            ports[i], ports[j] = ports[j], ports[i]
            return write_lines(lines[:first] + [f"* estrel damage: ports {a} and {b} swapped",
                                                f"{tok[0]} {cell} {' '.join(ports)}"]
                               + lines[last + 1:], out)
    raise ValueError(f"{cdl}: no .subckt {cell}")


def swap_verilog_ports(verilog: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """A copy of a Verilog file in which ports ``a`` and ``b`` of ``module cell`` trade
    names in the module's port list (its body unchanged): the port order changes."""
    text = Path(verilog).read_text()
    m = re.search(rf"^module {re.escape(cell)} \((.*?)\);", text, re.M | re.S)
    if not m:
        raise ValueError(f"no module {cell} in {verilog}")
    head, n = re.subn(rf"\b({re.escape(a)}|{re.escape(b)})\b",
                      lambda w: b if w.group(1) == a else a, m.group(1))
    if a == b or n != 2:
        raise ValueError(f"module {cell} of {verilog}: want {a} and {b} once each in its "
                         f"port list, found {n} names")
    return _write_text(text[:m.start(1)] + head + text[m.end(1):], verilog, out)


def unmerged_device(cdl: Path):
    """The first transistor card of a CDL that netgen compares on its own: no other card of
    its model shares its gate, bulk and both diffusion nets.  netgen's sky130A setup merges
    such parallel devices (``parallel {w add}``) and compares their summed W, so one finger
    of k changed by x % moves the sum by x/k % only.  Its card, a
    :class:`estrel.signoff.netcards.Fet`."""
    devices = fets(Path(cdl).read_text().splitlines())

    def key(f) -> tuple:
        return (f.model.lower(), node_key(f.g), node_key(f.b),
                frozenset((node_key(f.d), node_key(f.s))))
    for f in devices:
        if sum(key(g) == key(f) for g in devices) == 1:
            return f
    raise ValueError(f"{cdl}: every transistor has a parallel twin")


def _tolerance_blocks(setup: Path) -> list[tuple[list[str], list[int], dict[str, float]]]:
    """(device models, line numbers of the tolerance lines, {property: tolerance}) of each
    ``set devices {}`` ... ``foreach dev $devices {...}`` block of a netgen setup file."""
    blocks: list[tuple[list[str], list[int], dict[str, float]]] = []
    lines = Path(setup).read_text().splitlines()
    for k, line in enumerate(lines):
        body = line.strip()
        if re.match(r"set\s+devices\s+\{\s*\}", body):
            blocks.append(([], [], {}))
        elif blocks and (m := re.match(r"lappend\s+devices\s+(.+)", body)):
            blocks[-1][0].extend(m.group(1).split())
        elif blocks and re.search(r"\btolerance\b", body):
            got = dict((p, float(v)) for p, v in
                       re.findall(r"\{\s*(\w+)\s+([0-9.eE+-]+)\s*\}", body))
            for p, v in got.items():
                if blocks[-1][2].setdefault(p, v) != v:
                    raise ValueError(f"{setup}:{k + 1}: {p} tolerance {v} differs from "
                                     f"{blocks[-1][2][p]} earlier in the block")
            blocks[-1][1].append(k)
    return blocks


def netgen_tolerance(setup: Path, model: str) -> dict[str, float]:
    """{property: relative tolerance} netgen's setup file gives transistors of ``model``
    (e.g. {"w": 0.01, "l": 0.01} for sky130_fd_pr__nfet_01v8)."""
    found = [tol for models, _, tol in _tolerance_blocks(setup) if model in models]
    if len(found) != 1 or not {"w", "l"} <= set(found[0]):
        raise ValueError(f"{setup}: want one block with W and L tolerances for {model}, "
                         f"found {found}")
    return found[0]


def netgen_setup_with_tolerance(setup: Path, model: str, tolerance: float, out: Path) -> Path:
    """A copy of netgen's setup file in which the block that holds ``model`` compares W and
    L with ``tolerance`` instead of its own: a tighter copy shows that a copy passing under
    the kit's tolerance passes because of it (netgen did compare that property)."""
    lines = Path(setup).read_text().splitlines()
    blocks = [b for b in _tolerance_blocks(setup) if model in b[0]]
    if len(blocks) != 1 or not blocks[0][1]:
        raise ValueError(f"{setup}: no single tolerance block for {model}")
    for k in blocks[0][1]:
        lines[k] = re.sub(r"(\{\s*[wl]\s+)[0-9.eE+-]+(\s*\})", rf"\g<1>{tolerance:g}\g<2>",
                          lines[k])
    return _write_text("\n".join(lines) + "\n", setup, out)
