"""esmaj3pl_1: the pulsed-latch majority flip-flop (estrel.circuits.esmaj3pl), double height,
32 sites (14.72 um).

Row 0 (lower): left, the three-finger foot and the SETB network (one finger per device)
in three strips; middle, a corridor where the input gates' poly rises to row 1; right, the
two precharge pfets (standard Vt, no nfets under them: the latch's SETB pad sits there),
the NAND latch and the output inverter:

    n: G |P| F |P| G |P| F |b| xs   F |b| ys |a| F   xs |a| O |c| ys      (O = SETB)
    p: (empty over the networks: the P bar, the pins, B's and A's poly jogs and the
       B, A, C risers)   SETB |P| V |P| RSTB   M |SETB| V |MB| M   MB |RSTB| V |M| MB   Q |MB| V
                    n:                           M |SETB| . |MB| G   MB |RSTB| . |M| G   Q |MB| G
Row 1 (upper, mirrored): the P driver and the NAND (standard Vt), the delay chain (gate
length SIZES.chain_ln), the input inverters (their B, A, C gates straight above the row-0
risers), the clock buffer (standard Vt, second stage first); right, the RSTB network (its
pfet band empty), its RSTB contact straight above the latch's RSTB pad:

    p: P |PB| V |PB| P   V |CLKDB| PB |CK| V   C1 |CK| V |C1| C2   V |C2| CLKDB
       BN |B| V |A| AN   V |C| CN   CK |CKB| V   V |CLK| CKB
    n: (same, the NAND's n side V |CLKDB| . |CK| PB)   ...   yr |cn| R |an| xr   F |an| yr |bn| F |bn| xr
                                                                              (R = RSTB)
Each network's gates are ordered so that the gates of one input are neighbours (row 0:
P P P | b | b a | a c, row 1: cn an | an bn bn) and joined by a poly bridge just above the
diffusion; contacts under a bridge rise through it in li1.  Each input's pad sits on a stub
over an x or y contact kept low (met1 Y_N on the contact, or li1 up to Y_CH0): row 0's B
and A stubs rise on to poly jogs (LEVEL2, LEVEL1) in the row-0 pfet band and over to the
inverter gates' risers, C's bridge runs along to its riser; the input pins sit in row 0.
In row 1, AN, BN, CN come from the inverters on met1 (AN Y_MB, BN Y_F, CN on Y_N under the
CLK pin and up to Y_CH0 right of it); XR is on Y_CH0, YR on Y_N, F on Y_P.

Wiring across the VPWR rail: F in li1 at the left edge (then met1 Y_P over row 1 to the
RSTB network), P in li1 from the driver down to the P bar (the row-0 pfet band) to the
foot and the precharge pad, RSTB in one li1 column from its row-1 contact down to the
latch's RSTB pad (met1 Y_P from there to the precharge), and the input poly.

hvtp: draw_frame covers both pfet bands; it is cut away over the standard-Vt pfets (the
driver + NAND, full height; the clock buffer, row-1 half; the precharge pair, row-0
half), each cut at least 0.18 from every hvt gate and at least 0.38 wide.
"""
from __future__ import annotations

import math

import gdstk

from estrel.layout.draw import (RowPen, c, draw_frame, draw_strip, g, label, mcon, rect,
                                strip_positions)
from estrel.tech import template as T
from estrel.circuits.esmaj3pl import SIZES
from estrel.tech.technology import GDS

NAME = "esmaj3pl_1"
WIDTH = 32 * T.SITE_WIDTH          # 14.72 um

L_ROW, M_ROW, H_ROW = T.CHANNEL_LO, T.CHANNEL_MID, T.CHANNEL_HI
N0, N1 = T.NDIFF
P0, P1 = T.PDIFF
Y_N, Y_CH0, Y_F, Y_P = 0.50, 0.87, 1.25, 2.20
Y_M, Y_MB = 0.90, 1.60          # latch met1 tracks (row 0)
BRIDGE = (N1 + 0.075, N1 + 0.225)
LEVEL1, LEVEL2 = (1.90, 2.05), (2.26, 2.41)     # poly jogs in the row-0 pfet band
PAD_HALF = 0.085 + 0.08
HL = 0.085
PIN_Y = 1.87                      # hd track crossing row-0 pins use (cell y)
P_BAR = 2.30                      # P in li1 along the row-0 pfet band (cell y)
PC = 0.135                        # half width of a poly contact pad
EXT = 0.13                        # poly end cap

# the strips, in their rows' x (um)
X_S = 0.425          # foot + SETB network
X_D = 0.855          # row 1: driver


def _chain_l() -> float:
    """The chain's gate length: its n and p gates are one poly column each."""
    if abs(SIZES.chain_ln - SIZES.chain_lp) > 1e-9:
        raise AssertionError(
            f"esmaj3pl layout: the delay chain's nfet and pfet gates share one poly column, so "
            f"SIZES.chain_ln ({SIZES.chain_ln}) must equal SIZES.chain_lp ({SIZES.chain_lp}); "
            f"different lengths need a poly step drawn in estrel/layout/esmaj3pl.py")
    return SIZES.chain_ln


def _check_sizes() -> None:
    want = dict(network=1, foot=3, p_driver=2, latch=1)
    got = {k: getattr(SIZES, k) for k in want}
    if got != want:
        raise AssertionError(f"esmaj3pl layout is drawn for {want} fingers, SIZES has {got}")


def _items():
    """Row 0: the foot and the SETB network (one finger per device) in three strips, the
    gates of each input consecutive (P P P | b | b a | a c) so each input is one poly
    structure; row 1: the RSTB network in two strips (cn an | an bn bn)."""
    s1 = [c("VGND", "g0"), g("P", "fp0"), c("F", "f0"), g("P", "fp1"), c("VGND", "g1"),
          g("P", "fp2"), c("F", "f1"), g("B", "sb1"), c("XS", "sx1")]
    s2 = [c("F", "f2"), g("B", "sb2"), c("YS", "sy1"), g("A", "sa2"), c("F", "f3")]
    s3 = [c("XS", "sx0"), g("A", "sa1"), c("SETB", "so"), g("C", "sc"), c("YS", "sy0")]
    r1 = [c("YR", "ry0"), g("CN", "rc"), c("RSTB", "ro"), g("AN", "ra1"), c("XR", "rx0")]
    r2 = [c("F", "rf2"), g("AN", "ra2"), c("YR", "ry1"), g("BN", "rb2"), c("F", "rf3"),
          g("BN", "rb1"), c("XR", "rx1")]
    return (s1, s2, s3), (r1, r2)


def _row1_items():
    """Row 1's CMOS strips, left to right (p band; the NAND's n band differs)."""
    L = _chain_l()
    return [
        ("d", [c("P", "p0"), g("PB", "g0"), c("V", "v"), g("PB", "g1"), c("P", "p1")]),
        ("n", [c("V", "v0"), g("CLKDB", "b"), c("PB", "pb"), g("CK", "a"), c("V", "v1")]),
        # inv1 + inv2 sharing their supply contact; 0.13 extra where a gate's pad sits
        # next to an output column
        ("c12", [c("C1", "c1"), g("CK", "a", l=L, gap=0.13), c("V", "v"), g("C1", "b", l=L),
                 c("C2", "c2", gap=0.13)]),
        ("c3", [c("V", "v"), g("C2", "a", l=L), c("CLKDB", "o", gap=0.13)]),
        ("ab", [c("BN", "bn"), g("B", "b"), c("V", "v"), g("A", "a"), c("AN", "an")]),
        ("c", [c("V", "v"), g("C", "c"), c("CN", "cn")]),
        # the clock buffer, second stage first (CK's met1 then ends before the CLK pin):
        # each stage's input pad sits over its own supply contact
        ("b2", [c("CK", "o"), g("CKB", "a"), c("V", "v")]),
        ("b1", [c("V", "v"), g("CLK", "a"), c("CKB", "o")]),
    ]


def _row1_positions():
    xo, out = X_D, {}
    for name, items in _row1_items():
        pos = strip_positions(xo, items)
        out[name] = pos
        xo = round(max(pos.values()) + 0.56, 4)
    return out


def _input_gates():
    """x of the input inverters' gates B, A, C in row 1: their poly rises from row 0."""
    pos = _row1_positions()
    return pos["ab"]["b"], pos["ab"]["a"], pos["c"]["c"]


def _col(pen, x, y0, y1):
    pen.li(x - HL, min(y0, y1), x + HL, max(y0, y1))


def _gate_col(pen, x, y0, y1, l=0.15):
    pen.rect("poly", x - l / 2, min(y0, y1), x + l / 2, max(y0, y1))


def _pad(pen, x, y):
    """Poly contact with its li1 landing (pen coordinates)."""
    pen.poly_contact(x, y)


def _toward(x: float) -> float | None:
    """The side of x to take the rail mcon to: away from a cell edge whose nearest grid
    point (x = 0.23) would put the stub's li1 0.145 from a neighbour's li1 rail (li.3)."""
    k = round((x - T.TRACK_X_OFFSET) / T.TRACK_X_PITCH)
    xm = T.TRACK_X_OFFSET + T.TRACK_X_PITCH * k
    if xm < 0.4:
        return x + 1.0
    if xm > WIDTH - 0.4:
        return x - 1.0
    return None


def _supply_n(pen, x, pad_lo):
    """nfet source to VGND: li1 down into the frame's li1 strip under the rail
    (RowPen.supply)."""
    pen.supply(x, "n", (pad_lo, pad_lo + 0.01))


def _supply_p(pen, x, pad_hi):
    """pfet source to VPWR: li1 up to the rail, its mcon on the kit's rail grid
    (RowPen.supply, 0.12 inside the rail on this row's side)."""
    pen.supply(x, "p", (pad_hi - 0.01, pad_hi), _toward(x))


def _strip(pen, x0, items, band):
    return draw_strip(pen, x0, items, band)


def _strips(pen, x0, strips, band):
    """Strips left to right at the rule minimum (0.56 between end contacts)."""
    pos, pads = {}, {}
    for items in strips:
        p, d = _strip(pen, x0, items, band)
        pos.update(p)
        pads.update(d)
        x0 = round(max(p.values()) + 0.56, 4)
    return pos, pads


def _hvtp(cell, cuts):
    """Replace the frame's hvtp by the same rectangle minus the standard-Vt cuts
    ((x0, x1, y0, y1) in cell coordinates)."""
    l, d = GDS["hvtp"]
    cell.remove(*[p for p in cell.polygons if p.layer == l and p.datatype == d])
    lo, hi = T.HVTP_BOTTOM, T.HEIGHT - T.HVTP_BOTTOM
    base = [gdstk.rectangle((0, lo), (WIDTH, hi))]
    holes = [gdstk.rectangle((a, max(lo, y0)), (b, min(hi, y1))) for a, b, y0, y1 in cuts]
    for poly in gdstk.boolean(base, holes, "not", layer=l, datatype=d):
        cell.add(poly)


def _track(x, side=0):
    """The hd x track nearest x (side -1 / +1: at or left / right of x)."""
    k = (x - T.TRACK_X_OFFSET) / T.TRACK_X_PITCH
    k = round(k) if side == 0 else (math.floor(k + 1e-6) if side < 0 else math.ceil(k - 1e-6))
    return round(T.TRACK_X_OFFSET + T.TRACK_X_PITCH * k, 4)


def _draw():
    T.check_canvas_matches()
    _check_sizes()
    cell = gdstk.Cell(NAME)
    draw_frame(cell, WIDTH)
    pins = []
    pts = {}
    r0 = RowPen(cell, T.ROWS[0])
    r1 = RowPen(cell, T.ROWS[1])
    Y = T.ROWS[1].y           # row-1 local y -> cell y

    def bridge(pen, xs):
        pen.rect("poly", min(xs) - 0.075, BRIDGE[0], max(xs) + 0.075, BRIDGE[1])

    # ------------------------------------------------------------------ row 0: networks
    (s1, s2, s3), (rr1, rr2) = _items()
    S, sp = _strips(r0, X_S, (s1, s2, s3), "n")
    top = sp["f0"][1]
    for k in ("g0", "g1"):
        _supply_n(r0, S[k], sp[k][0])
    # XS low (met1 Y_N on the contacts), YS on Y_CH0, F and SETB up to Y_F
    for k in ("sx0", "sx1"):
        r0.mcon(S[k], Y_N)
    r0.met1_bar(S["sx1"] - 0.145, S["sx0"] + 0.145, Y_N)
    for k in ("sy0", "sy1"):
        _col(r0, S[k], top - 0.01, Y_CH0 + 0.085)
        r0.mcon(S[k], Y_CH0)
    r0.met1_bar(S["sy1"] - 0.145, S["sy0"] + 0.145, Y_CH0)
    for k in ("f0", "f1", "f2", "f3", "so"):
        _col(r0, S[k], top - 0.01, Y_F + 0.085)
        r0.mcon(S[k], Y_F)
    # F: bus on Y_F, and up at the left edge (x of g0) into row 1
    x_fx = S["g0"]
    r0.mcon(x_fx, Y_F)
    r0.met1_bar(x_fx - 0.145, S["f3"] + 0.145, Y_F)
    rect(cell, "li1", x_fx - HL, Y_F - 0.085, x_fx + HL, Y(Y_P) + 0.085)
    mcon(cell, x_fx, Y(Y_P))

    # poly of the networks' inputs (positions of row 1's inverter gates first)
    X_B, X_A, X_C = _input_gates()
    # row 0 right of the C riser: the precharge pair, then the NAND latch (its SETB pad
    # sits 0.45 left of it, over the precharge's empty nfet band)
    X_PRE = round(X_C + 0.075 + 0.075 + 0.145, 4)
    X_LATCH = round(X_PRE + 0.86 + 0.56, 4)
    bridge(r0, [S["fp0"], S["fp2"]])
    bridge(r0, [S["sb1"], S["sb2"]])
    bridge(r0, [S["sa2"], S["sa1"]])
    bridge(r0, [S["sc"], X_C])
    # foot: stub to a pad over g1 (P)
    x_pp = S["g1"]
    _gate_col(r0, x_pp, BRIDGE[0], H_ROW)
    _pad(r0, x_pp, H_ROW)
    # B: stub at sx1 with the pin's pad, up to LEVEL2, over to X_B, up into row 1
    # A: stub at sx0 with the pin's pad, up to LEVEL1, over to X_A, up into row 1
    # C: straight up at X_C; its pin's pad on a short stub at sy0
    up = Y(P1 + EXT)
    for x_stub, lev, x_to in ((S["sx1"], LEVEL2, X_B), (S["sx0"], LEVEL1, X_A)):
        _gate_col(r0, x_stub, BRIDGE[0], lev[1])
        r0.rect("poly", x_stub - 0.075, lev[0], x_to + 0.075, lev[1])
        rect(cell, "poly", x_to - 0.075, lev[0], x_to + 0.075, up)
        _pad(r0, x_stub, H_ROW)
    rect(cell, "poly", X_C - 0.075, BRIDGE[0], X_C + 0.075, up)
    _gate_col(r0, S["sy0"], BRIDGE[0], H_ROW)
    _pad(r0, S["sy0"], H_ROW)
    # input pins: each pad's li1 up to the track y = PIN_Y and over an x track
    for net, x, side in (("B", S["sx1"], 0), ("A", S["sx0"], -1), ("C", S["sy0"], 1)):
        tx = _track(x, side)
        box = (min(x, tx) - HL, H_ROW - PAD_HALF, max(x, tx) + HL, PIN_Y + 0.085)
        r0.li(*box)
        pins.append((net, box))

    # P: the foot pad up to the P bar along the row-0 pfet band
    _col(r0, x_pp, H_ROW, P_BAR)
    x_pdn = round(X_PRE - 0.34, 4)  # P comes down here (over the C riser) to the precharge pad
    r0.li(x_pp - HL, P_BAR - HL, x_pdn + HL, P_BAR + HL)

    # ------------------------------------------------------------------ row 0: block X
    pre = [c("SETB", "ps"), g("P", "pg0"), c("VPWR", "pv"), g("P", "pg1"), c("RSTB", "pr")]
    X0 = X_PRE
    pp_, ppad = _strip(r0, X0, pre, "p")
    _supply_p(r0, pp_["pv"], ppad["pv"][1])
    x_ppad = pp_["pv"]
    r0.rect("poly", pp_["pg0"] - 0.075, H_ROW - PAD_HALF, pp_["pg1"] + 0.075, P0 - EXT + 0.01)
    _pad(r0, x_ppad, H_ROW)
    # P down from the bar, then along just under the pfets to the pad
    P_LOW = 1.745
    _col(r0, x_pdn, P_LOW - HL, P_BAR)
    r0.li(x_pdn - HL, P_LOW - HL, x_ppad + HL, P_LOW + HL)

    x = X_LATCH
    y = round(x + 1.94, 4)         # room for NAND_M's MB pad and NAND_MB's RSTB pad
    z = round(y + 1.42, 4)
    nm_p = [c("M", "a"), g("SETB", "s"), c("VPWR", "v"), g("MB", "b"), c("M", "d")]
    nm_n = [c("M", "a"), g("SETB", "s"), g("MB", "b", gap=0.07), c("VGND", "d")]
    nb_p = [c("MB", "a"), g("RSTB", "s"), c("VPWR", "v"), g("M", "b"), c("MB", "d")]
    nb_n = [c("MB", "a"), g("RSTB", "s"), g("M", "b", gap=0.07), c("VGND", "d")]
    q_p = [c("Q", "a"), g("MB", "s"), c("VPWR", "v")]
    q_n = [c("Q", "a"), g("MB", "s"), c("VGND", "v")]
    A1p, A1pp = _strip(r0, x, nm_p, "p")
    A1n, A1np = _strip(r0, x, nm_n, "n")
    B1p, B1pp = _strip(r0, y, nb_p, "p")
    B1n, B1np = _strip(r0, y, nb_n, "n")
    Qp, Qpp = _strip(r0, z, q_p, "p")
    Qn, Qnp = _strip(r0, z, q_n, "n")
    for xs in (A1p, B1p, Qp):
        for k in ("s", "b"):
            if k in xs:
                _gate_col(r0, xs[k], N1, P0)
    _supply_p(r0, A1p["v"], A1pp["v"][1])
    _supply_p(r0, B1p["v"], B1pp["v"][1])
    _supply_p(r0, Qp["v"], Qpp["v"][1])
    _supply_n(r0, A1n["d"], A1np["d"][0])
    _supply_n(r0, B1n["d"], B1np["d"][0])
    _supply_n(r0, Qn["v"], Qnp["v"][0])
    ntop, pbot = A1np["a"][1], A1pp["a"][0]
    # M: full column at x, p drain at x+.86 down to H, H bar; met1 Y_M to NAND_MB's M pad
    _col(r0, x, ntop - 0.01, pbot + 0.01)
    _col(r0, A1p["d"], H_ROW - HL, pbot + 0.01)
    r0.li(x - HL, H_ROW - HL, A1p["d"] + HL, H_ROW + HL)
    r0.mcon(x, Y_M)
    x_mpad = B1p["b"]
    _pad(r0, x_mpad, L_ROW)
    r0.mcon(x_mpad, Y_M)
    r0.met1_bar(x - 0.145, x_mpad + 0.145, Y_M)
    # SETB: pad 0.45 left of x (poly over the M column at L), met1 Y_F from the network;
    # the precharge SETB drain by a met1 riser at X0
    x_spad = round(x - 0.45, 4)
    r0.rect("poly", x_spad, L_ROW - PAD_HALF, A1p["s"], L_ROW + PAD_HALF)
    _pad(r0, x_spad, L_ROW)
    _col(r0, x_spad, L_ROW, Y_F + 0.085)
    r0.mcon(x_spad, Y_F)
    r0.met1_bar(S["so"] - 0.145, x_spad + 0.145, Y_F)
    r0.met1_column(X0, Y_F, T.PCONTACT_Y)
    r0.mcon(X0, T.PCONTACT_Y, vertical=True)
    # MB: NAND_M's MB gate to a pad right of NAND_M; full column at y; p drain at y+.86
    x_mbpad = round(x + 1.215, 4)
    r0.rect("poly", A1p["b"], L_ROW - PAD_HALF, x_mbpad, L_ROW + PAD_HALF)
    _pad(r0, x_mbpad, L_ROW)
    _col(r0, x_mbpad, L_ROW, Y_MB + 0.085)
    r0.mcon(x_mbpad, Y_MB)
    _col(r0, y, ntop - 0.01, pbot + 0.01)
    _col(r0, B1p["d"], H_ROW - HL + 0.02, pbot + 0.01)
    r0.li(y - HL, H_ROW - HL + 0.02, B1p["d"] + HL, H_ROW + HL + 0.02)   # 0.02 up: Q's pin
    r0.mcon(y, Y_MB)
    x_qpad = Qp["v"]
    r0.rect("poly", Qp["s"], H_ROW - PAD_HALF, x_qpad, H_ROW + PAD_HALF)
    _pad(r0, x_qpad, H_ROW)
    r0.mcon(x_qpad, Y_MB)
    r0.met1_bar(x_mbpad - 0.145, x_qpad + 0.145, Y_MB)
    # RSTB: NAND_MB's RSTB gate to a pad left of NAND_MB; the RSTB contact of the row-1
    # network sits straight above it, so RSTB is one li1 column across the VPWR rail
    x_rpad = round(y - 0.355, 4)
    r0.rect("poly", x_rpad, H_ROW - PAD_HALF, B1p["s"], H_ROW + PAD_HALF)
    _pad(r0, x_rpad, H_ROW)
    r0.mcon(x_rpad, Y_P)
    r0.mcon(pp_["pr"], T.PCONTACT_Y)
    r0.met1_bar(pp_["pr"] - 0.145, x_rpad + 0.145, Y_P)
    # Q: full column, the pin over the nearest x track left of it (right of it the pin
    # would meet the MB pad), y track 1.19
    _col(r0, z, ntop - 0.01, pbot + 0.01)
    tq = _track(z, -1)
    qbox = (min(z, tq) - HL, 1.19 - HL, max(z, tq) + HL, 1.19 + HL)
    r0.li(*qbox)
    pins.append(("Q", qbox))
    pts["M"] = (x, 1.19)
    pts["MB"] = (y, 1.19)

    # ------------------------------------------------------------------ row 1: block Y
    # P driver, NAND, delay chain (gate length SIZES.chain_ln), input inverters, clock
    # buffer.  Each strip is drawn in both bands at the same x (a CMOS column per gate),
    # except the NAND, whose n side has the uncontacted series node NN.
    L = _chain_l()
    nand_n = [c("V", "v0"), g("CLKDB", "b"), g("CK", "a", gap=0.07), c("PB", "v1")]
    xo = X_D
    blocks = {}
    for name, items in _row1_items():
        pitems = items
        nitems = nand_n if name == "n" else items
        pp, ppad2 = _strip(r1, xo, pitems, "p")
        pn, npad2 = _strip(r1, xo, nitems, "n")
        blocks[name] = (pp, ppad2, pn, npad2)
        xo = round(max(pp.values()) + 0.56, 4)
        for it in pitems:
            if it.kind == "g":
                _gate_col(r1, pp[it.key], N1, P0, it.l)
    D, NA, C12, C3 = blocks["d"], blocks["n"], blocks["c12"], blocks["c3"]
    B1, B2, AB, CI = blocks["b1"], blocks["b2"], blocks["ab"], blocks["c"]
    ntop1, pbot1 = D[3]["p0"][1], D[1]["p0"][0]
    phi1 = D[1]["p0"][1]
    for blk, keys in ((D, ("v",)), (NA, ("v0", "v1")), (C12, ("v",)), (C3, ("v",)),
                      (B1, ("v",)), (B2, ("v",)), (AB, ("v",)), (CI, ("v",))):
        for k in keys:
            _supply_p(r1, blk[0][k], blk[1][k][1])
    for blk, keys in ((D, ("v",)), (NA, ("v0",)), (C12, ("v",)), (C3, ("v",)),
                      (B1, ("v",)), (B2, ("v",)), (AB, ("v",)), (CI, ("v",))):
        for k in keys:
            _supply_n(r1, blk[2][k], blk[3][k][0])
    # driver: P columns at both ends joined low, PB pad over the centre, P down to row 0
    dp = D[0]
    for k in ("p0", "p1"):
        _col(r1, dp[k], ntop1 - 0.01, pbot1 + 0.01)
    r1.li(dp["p0"] - HL, L_ROW - HL, dp["p1"] + HL, L_ROW + HL)
    r1.rect("poly", dp["g0"] - 0.075, H_ROW - PAD_HALF, dp["g1"] + 0.075, H_ROW + PAD_HALF)
    _pad(r1, dp["v"], H_ROW)
    r1.mcon(dp["v"], Y_MB)
    rect(cell, "li1", dp["p1"] - HL, P_BAR - HL, dp["p1"] + HL, Y(phi1) + 0.01)
    # NAND: PB p drain down / n drain up to H; met1 Y_MB to the driver's pad
    np_ = NA[0]
    _col(r1, np_["pb"], H_ROW - HL, pbot1 + 0.01)
    _col(r1, np_["v1"], ntop1 - 0.01, H_ROW + HL)
    r1.li(np_["pb"] - HL, H_ROW - HL, np_["v1"] + HL, H_ROW + HL)
    r1.mcon(np_["pb"], Y_MB)
    r1.met1_bar(dp["v"] - 0.145, np_["pb"] + 0.145, Y_MB)
    # CLKDB pad over the NAND's left supply contact (L), met1 Y_F from the chain
    x_cbpad = np_["v0"]
    r1.rect("poly", x_cbpad, L_ROW - PAD_HALF, np_["b"], L_ROW + PAD_HALF)
    _pad(r1, x_cbpad, L_ROW)
    _col(r1, x_cbpad, L_ROW, Y_F + 0.085)
    r1.mcon(x_cbpad, Y_F)
    # CK: the NAND's and inv1's gates joined at L, pad on inv1's gate; the buffer's output
    # comes in on met1 Y_CH0
    c12 = C12[0]
    r1.rect("poly", np_["a"] - 0.075, L_ROW - 0.075, c12["a"] + L / 2, L_ROW + 0.075)
    _pad(r1, c12["a"], L_ROW)
    r1.mcon(c12["a"], Y_CH0)
    # C1: column at c1, H bar to the pad on inv2's gate
    _col(r1, c12["c1"], ntop1 - 0.01, pbot1 + 0.01)
    _pad(r1, c12["b"], H_ROW)
    r1.li(c12["c1"] - HL, H_ROW - HL, c12["b"] + HL, H_ROW + HL)
    # C2: column at c2, L bar to the pad on inv3's gate
    c3 = C3[0]
    _col(r1, c12["c2"], ntop1 - 0.01, pbot1 + 0.01)
    _pad(r1, c3["a"], L_ROW)
    r1.li(c12["c2"] - HL, L_ROW - HL, c3["a"] + HL, L_ROW + HL)
    # CLKDB: column, met1 Y_F back to the NAND
    _col(r1, c3["o"], ntop1 - 0.01, pbot1 + 0.01)
    r1.mcon(c3["o"], Y_F)
    r1.met1_bar(x_cbpad - 0.145, c3["o"] + 0.145, Y_F)
    # clock buffer (second stage first): each stage's pad over its own supply contact,
    # CLK's at L (the CLK pin on the x track left of it), CKB's at H with an H bar from the
    # first stage's output; CK on met1 Y_CH0 back to the chain
    b1, b2 = B1[0], B2[0]
    r1.rect("poly", b1["v"] - PC, L_ROW - PAD_HALF, b1["a"] + 0.075, L_ROW + PAD_HALF)
    _pad(r1, b1["v"], L_ROW)
    r1.rect("poly", b2["a"] - 0.075, H_ROW - PAD_HALF, b2["v"] + PC, H_ROW + PAD_HALF)
    _pad(r1, b2["v"], H_ROW)
    for blk in (b1, b2):
        _col(r1, blk["o"], ntop1 - 0.01, pbot1 + 0.01)
    r1.li(b2["v"] - HL, H_ROW - HL, b1["o"] + HL, H_ROW + HL)
    tx = _track(b1["v"], -1)
    cbox = (min(b1["v"], tx) - HL, 0.85 - HL, max(b1["v"], tx) + HL, 0.85 + HL)
    r1.li(*cbox)
    pins.append(("CLK", cbox, 1))
    r1.mcon(b2["o"], Y_CH0)
    r1.met1_bar(c12["a"] - 0.145, b2["o"] + 0.145, Y_CH0)
    # input inverters: output columns, met1 to the RSTB network (BN Y_F, AN Y_MB; CN on
    # Y_N under the CLK pin, up to Y_CH0 right of it)
    ab = AB[0]
    ci = CI[0]
    for xk in (ab["bn"], ab["an"], ci["cn"]):
        _col(r1, xk, ntop1 - 0.01, pbot1 + 0.01)
    assert abs(ab["b"] - X_B) < 1e-6 and abs(ab["a"] - X_A) < 1e-6 and abs(ci["c"] - X_C) < 1e-6, (ab, ci)
    pts["C1"] = (c12["c1"], Y(1.19))
    pts["CLKDB"] = (c3["o"], Y(1.19))
    pts["CK"] = (b2["o"], Y(1.19))
    pts["PB"] = (round((np_["pb"] + np_["v1"]) / 2, 4), Y(H_ROW))
    cuts = [(D[0]["p0"] - 0.145, NA[0]["v1"] + 0.145, 0.0, T.HEIGHT),      # driver + NAND
            (b2["o"] - 0.145, b1["o"] + 0.145, T.ROW_HEIGHT, T.HEIGHT)]  # clock buffer

    # ------------------------------------------------------------------ row 1: RSTB network
    # its RSTB contact straight above row 0's RSTB pad
    x_r = round(x_rpad - 0.43, 4)
    R, rp = _strips(r1, x_r, (rr1, rr2), "n")
    assert abs(R["ro"] - x_rpad) < 1e-6, (R["ro"], x_rpad)
    # YR on Y_N (on the contacts), XR on Y_CH0, F up to row 1's Y_P
    for k in ("ry0", "ry1"):
        r1.mcon(R[k], Y_N)
    r1.met1_bar(R["ry0"] - 0.145, R["ry1"] + 0.145, Y_N)
    for k in ("rx0", "rx1"):
        _col(r1, R[k], top - 0.01, Y_CH0 + 0.085)
        r1.mcon(R[k], Y_CH0)
    r1.met1_bar(R["rx0"] - 0.145, R["rx1"] + 0.145, Y_CH0)
    for k in ("rf2", "rf3"):
        _col(r1, R[k], top - 0.01, Y_P + 0.085)
        r1.mcon(R[k], Y_P)
    r1.met1_bar(x_fx - 0.145, R["rf3"] + 0.145, Y_P)
    # RSTB: one li1 column from the contact across the rail down to row 0's pad
    rect(cell, "li1", x_rpad - HL, H_ROW, x_rpad + HL, Y(top - 0.01))
    bridge(r1, [R["rc"], R["ry0"]])
    bridge(r1, [R["ra1"], R["ra2"]])
    bridge(r1, [R["rb2"], R["rx1"]])
    # pads: CN over ry0 (down to Y_CH0), AN over rx0 (Y_MB), BN over rx1 (Y_F)
    for k, yt in (("ry0", Y_CH0), ("rx0", Y_MB), ("rx1", Y_F)):
        _gate_col(r1, R[k], BRIDGE[0], H_ROW)
        _pad(r1, R[k], H_ROW)
        _col(r1, R[k], H_ROW, yt)
        r1.li(R[k] - HL, yt - 0.085, R[k] + HL, yt + 0.085)
        r1.mcon(R[k], yt)
    x_cn = round(b1["o"] + 0.075, 4)        # CN's step from Y_N up to Y_CH0
    assert tx + 0.145 + 0.14 + 0.07 <= x_cn <= R["ry0"] - 0.145 - 0.14 - 0.07, x_cn
    r1.mcon(ci["cn"], Y_N)
    r1.met1_bar(ci["cn"] - 0.145, x_cn + 0.07, Y_N)
    r1.met1_column(x_cn, Y_N - 0.07, Y_CH0 + 0.07)
    r1.met1_bar(x_cn - 0.07, R["ry0"] + 0.145, Y_CH0)
    r1.mcon(ab["an"], Y_MB)
    r1.met1_bar(ab["an"] - 0.145, R["rx0"] + 0.145, Y_MB)
    r1.mcon(ab["bn"], Y_F)
    r1.met1_bar(ab["bn"] - 0.145, R["rx1"] + 0.145, Y_F)
    pts["RSTB"] = (R["ro"], Y(1.0))
    pts["SETB"] = (S["so"], 1.0)
    pts["F"] = (S["f1"], 1.0)
    pts["P"] = (round((x_pp + x_pdn) / 2, 2), P_BAR)

    # ------------------------------------------------------------------ hvtp, pins
    cuts.append((X0 - 0.145, pp_["pr"] + 0.145, 0.0, T.ROW_HEIGHT))          # precharge
    _hvtp(cell, cuts)
    for pin in pins:
        net, (x0_, y0_, x1_, y1_) = pin[0], pin[1]
        row = T.ROWS[pin[2] if len(pin) > 2 else 0]
        lo, hi = row.span(y0_, y1_)
        rect(cell, "li1.pin", x0_, lo, x1_, hi)
        label(cell, "li1.label", net, (x0_ + x1_) / 2, (lo + hi) / 2)
    return cell, pts


def esmaj3pl_1() -> gdstk.Cell:
    """The cell's layout, with pins; a pure function of the template and the rules."""
    return _draw()[0]


_CELL, _PTS = _draw()
PROBES = {k: (round(x, 4), round(y, 4), "li1") for k, (x, y) in _PTS.items()}
