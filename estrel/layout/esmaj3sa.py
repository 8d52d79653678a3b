"""esmaj3sa_1: the sense-amplifier threshold flip-flop (estrel.circuits.sa), double height.

Row 0 (lower) is one diffusion strip holding the two banks between their evaluation
switches:

    XL |s| DL |s| XL |s| DL |s| XL |A| G |REF| XR |H0 H1| G |B| XL |C| G |DUM| XR |s| DR |s| XR |s| DR |s| XR
    '--- left switches (CLK) ---'  '------------------ banks ------------------'  '--- right switches (CLK) ---'

(G = VGND). The banks are interleaved (input, reference, reference, input, input,
reference) in one strip, every bank finger 0.40 um long with a VGND source on one side and
its bank node on the other, all in the same orientation; the tie-breaker is two fingers in
series (H0 H1, no contact between them), and the dummy DUM gives XR as many finger drains
as XL. Row 0 is otherwise empty in its pfet band: li1 and poly cross it to row 1.

Row 1 (upper, mirrored) holds the sense amplifier, drawn once for the left half and
mirrored about the cell's centre line for the right half, and the SR latch in the middle:

    n:  DL |x| SNL |x| DL |x| SNL |x| DL      latch nfets      DR |x| SNR |x| DR ...
    p:  DL |CLK| VPWR |CLK| SNL |SNR| VPWR     latch pfets     ... (mirrored)

Wiring: met1 buses in each row (XL over the row-0 contacts, XR, DL, DR and CLK in the row-0
channel, CLK one track up across the banks so that the input pins' track stays free for the
router's vias; SNL, SNR and the latch nets in row 1), li1 for the short vertical links, and for
the three nets that cross the VPWR rail: DL and DR (li1 under the rail between met1
columns) and CLK (the poly of the left and right precharge pfets runs down under the rail
into row 0, where it meets the switches' poly). Pins A, B, C, CLK (row 0) and Q (row 1)
are li1 shapes covering hd track crossings where an L1M1 via clears the cell's own met1.
"""
from __future__ import annotations

from functools import cache

import gdstk

from estrel.circuits import sa
from estrel.layout.draw import Item, RowPen, c, draw_frame, draw_strip, g, label, rect, snap
from estrel.tech import template as T
from estrel.tech.technology import rules

NAME = "esmaj3sa_1"
WIDTH = 22 * T.SITE_WIDTH          # 10.12 um

LB, LS, LX = sa.L_BANK, sa.L_SWITCH, sa.L_CROSS
L_ROW, M_ROW, H_ROW = T.CHANNEL_LO, T.CHANNEL_MID, T.CHANNEL_HI
N0, N1 = T.NDIFF
P0, P1 = T.PDIFF

# met1 tracks of a row (row-local y): over the nfet contacts, three in the channel, over
# the pfet contacts.  Each keeps met1.2 to the rails and to its neighbours' mcon landings.
Y_N, Y_CH0, Y_CH1, Y_CH2, Y_P = 0.50, 0.87, 1.25, 1.55, 2.20
Y_XR = 1.60               # row 0's XR track: 0.14 above CLK's landings on Y_CH1
# an L1M1 via on a pin keeps met1.2 from an mcon landing at most this far away in x
# (half the via's met1, 0.145, + met1.2, 0.14, + half a landing, 0.145)
AVOID_X = 0.43
Y_LATCH = 1.21            # row 1's middle track: only latch mcons on it, 0.43 apart from the others
X_DL = 0.345              # DL (and mirrored DR) crosses the VPWR rail here, left of every row-1 bus
LATCH_Q = 3.29            # the latch's Q column: the latch centred in row 1
BRIDGE = (N1 + 0.075, N1 + 0.075 + 0.15)      # poly joining gates just above the nfets


def _bank_items() -> list[Item]:
    """The banks in strip order; checked against the circuit's finger list."""
    left, right = sa.bank_fingers(("A", "B", "C"), (1, 1, 1), 2)
    order = [g("A", "gA", LB), c("VGND", "v0"), g("VPWR", "gREF", LB), c("XR", "xr0"),
             g("VPWR", "gH0", LB), g("VPWR", "gH1", LB), c("VGND", "v1"), g("B", "gB", LB),
             c("XL", "xl3"), g("C", "gC", LB), c("VGND", "v2"), g("VGND", "gDUM", LB)]
    drawn = sorted(it.net for it in order if it.kind == "g")
    if drawn != sorted(net for _, net in left + right):
        raise ValueError(f"bank strip gates {drawn} differ from the circuit's fingers")
    return order


def _row0_items() -> list[Item]:
    """Row 0's strip with unique keys: XL xl0 xl1 xl2 (bank) xl3, XR xr0 (bank) xr1 xr2 xr3."""
    left = [c("XL", "xl0"), g("CLK", "swl0", LS), c("DL", "dl0"), g("CLK", "swl1", LS),
            c("XL", "xl1"), g("CLK", "swl2", LS), c("DL", "dl1"), g("CLK", "swl3", LS),
            c("XL", "xl2")]
    right = [c("XR", "xr1"), g("CLK", "swr0", LS), c("DR", "dr0"), g("CLK", "swr1", LS),
             c("XR", "xr2"), g("CLK", "swr2", LS), c("DR", "dr1"), g("CLK", "swr3", LS),
             c("XR", "xr3")]
    return left + _bank_items() + right


def _track_x(lo: float, hi: float, near: float, avoid: tuple[float, ...] = ()) -> float:
    """The hd x track nearest ``near`` whose mcon-sized box fits in [lo, hi] and that keeps
    AVOID_X from every x of ``avoid`` (mcons on the pin's row neighbours, whose met1
    landings would block the router's via there)."""
    m = rules().mcon / 2
    ks = range(int((lo + m - T.TRACK_X_OFFSET) // T.TRACK_X_PITCH) - 1,
               int((hi - m - T.TRACK_X_OFFSET) // T.TRACK_X_PITCH) + 2)
    xs = [round(T.TRACK_X_OFFSET + T.TRACK_X_PITCH * k, 4) for k in ks]
    xs = [x for x in xs if lo + m - 1e-6 <= x <= hi - m + 1e-6
          and all(abs(x - a) >= AVOID_X - 1e-6 for a in avoid)]
    if not xs:
        raise ValueError(f"no hd track between {lo} and {hi}")
    return min(xs, key=lambda x: abs(x - near))


def _row0(cell: gdstk.Cell, x0: float) -> tuple[dict, list]:
    r = rules()
    h = r.li_w / 2
    pen = RowPen(cell, T.ROWS[0])
    items = _row0_items()
    pos, pad = draw_strip(pen, x0, items, "n")
    P = pos
    pad_lo, pad_hi = L_ROW - r.licon / 2 - r.li_licon_enc2, L_ROW + r.licon / 2 + r.li_licon_enc2
    pins = []

    # switches: one poly bridge over each group of four CLK gates, one contact on it (over
    # the middle XL / XR contact, which does not rise) on the CLK met1 track.  Across the
    # banks CLK runs one track higher (Y_CH1, free between the DL and DR buses), leaving the
    # input pins' track Y_CH0 to the router.
    for side, mid in (("l", "xl1"), ("r", "xr2")):
        xs = [P[f"sw{side}{k}"] for k in range(4)]
        pen.rect("poly", xs[0] - LS / 2, BRIDGE[0], xs[-1] + LS / 2, BRIDGE[1])
        pen.poly_contact(P[mid], L_ROW)
        pen.mcon(P[mid], Y_CH0)
    jog_l = round(P["dl1"] + 0.40, 4)
    jog_r = round(P["dr0"] - 0.40, 4)
    w = r.met1_w / 2
    pen.met1_bar(P["xl1"] - 0.145, jog_l + w, Y_CH0)
    pen.met1_column(jog_l, Y_CH0 - w, Y_CH1 + w)
    pen.met1_bar(jog_l - w, jog_r + w, Y_CH1)
    pen.met1_column(jog_r, Y_CH0 - w, Y_CH1 + w)
    pen.met1_bar(jog_r - w, P["xr2"] + 0.145, Y_CH0)
    # the CLK pin: the contact's li1 carried up to the free track 1.87 over the empty pfet
    # band, then to an x track
    y_clk = 1.87
    pen.li_column(P["xl1"], pad_lo, y_clk + h)
    tx = _track_x(P["dl0"] + h + r.li_s, P["dl1"] - h - r.li_s, P["xl1"])
    clk_box = (min(tx, P["xl1"]) - h, y_clk - h, max(tx, P["xl1"]) + h, y_clk + h)
    pen.li(*clk_box)
    pins.append(("CLK", clk_box))

    # XL: met1 over the row's nfet contacts; XR: its right contacts the same way, the bank
    # contact xr0 through a li1 column and the channel track Y_XR to xr1
    for k in ("xl0", "xl1", "xl2", "xl3"):
        pen.mcon(P[k], Y_N)
    pen.met1_bar(P["xl0"] - 0.145, P["xl3"] + 0.145, Y_N)
    for k in ("xr1", "xr2", "xr3"):
        pen.mcon(P[k], Y_N)
    pen.met1_bar(P["xr1"] - 0.145, P["xr3"] + 0.145, Y_N)
    for k in ("xr0", "xr1"):
        pen.li_column(P[k], pad[k][1] - 0.01, Y_XR + r.mcon / 2)
        pen.mcon(P[k], Y_XR)
    pen.met1_bar(P["xr0"] - 0.145, P["xr1"] + 0.145, Y_XR)

    # DL / DR: li1 up to the channel track Y_CH1, met1 between the two contacts and out to
    # X_DL (mirrored for DR), then a met1 column to the rail crossing
    for a, b, xd in (("dl0", "dl1", X_DL), ("dr1", "dr0", WIDTH - X_DL)):
        for k in (a, b):
            pen.li_column(P[k], pad[k][1] - 0.01, Y_CH1 + r.mcon / 2)
            pen.mcon(P[k], Y_CH1)
        pen.met1_bar(min(xd, P[a], P[b]) - 0.145, max(xd, P[a], P[b]) + 0.145, Y_CH1)
        pen.met1_column(xd, Y_CH1, Y_P)
        pen.mcon(xd, Y_P)

    # VGND sources to the li1 under the rail
    for k in ("v0", "v1", "v2"):
        pen.li_column(P[k], -r.mcon / 2, pad[k][0] + 0.01)

    # reference gates: REF, H0, H1 joined by poly, contacted on H0 (its rail contact then
    # stays clear of row 1's latch supplies), li1 up to VPWR
    pen.rect("poly", P["gREF"] - LB / 2, BRIDGE[0], P["gH1"] + LB / 2, BRIDGE[1])
    pen.poly_contact(P["gH0"], L_ROW)
    pen.supply(P["gH0"], "p", (pad_lo, pad_hi))
    # dummy gate: contacted, li1 straight down between its neighbours' contacts to VGND
    pen.poly_contact(P["gDUM"], L_ROW)
    pen.li_column(P["gDUM"], -r.mcon / 2, pad_lo + 0.01)

    # input gates: contacted over the bank on the low row, each a pin stretched to a track
    # whose via clears the XL mcons on Y_N; B's pin starts li.3 past A's, C's past B's
    n_mcons = tuple(P[k] for k in ("xl0", "xl1", "xl2", "xl3", "xr1", "xr2", "xr3"))
    right_of = {"gA": P["dl1"] + h, "gB": P["gH0"] + h}
    left_of = {"gA": P["xr0"] - h, "gB": P["gC"] - h, "gC": P["gDUM"] - h}
    prev = None
    for key, net in (("gA", "A"), ("gB", "B"), ("gC", "C")):
        pen.poly_contact(P[key], L_ROW)
        lo = (right_of[key] if key in right_of else prev) + r.li_s
        tx = _track_x(lo, left_of[key] - r.li_s, P[key], avoid=n_mcons + (jog_l, jog_r))
        b = (min(tx, P[key]) - h, pad_lo, max(tx, P[key]) + h, pad_hi)
        pen.li(*b)
        pins.append((net, b))
        prev = b[2]
    return P, pins


def _sa_half(cell: gdstk.Cell, mirror: bool, xl1: float) -> dict:
    """One half of the sense amplifier in row 1, drawn in the left half's coordinates.

    n: DL |x| SNL |x| DL |x| SNL |x| DL   (x: cross-coupled nfets, gate = other node)
    p: DL |CLK| VPWR |CLK| SNL |SNR'| VPWR (DL precharge, own-node precharge, cross pfet)

    ``mirror`` draws the right half (DR, SNR) about the cell's centre line.  The own node
    meets its bus (SNL on Y_CH0, SNR on Y_CH2) and the cross gates the other's; the CLK
    poly of the two precharge gates runs down under the VPWR rail to the switches' CLK
    contact at ``xl1`` in row 0.
    """
    r = rules()
    h = r.li_w / 2
    pen = RowPen(cell, T.ROWS[1], WIDTH / 2 if mirror else None)
    y_own, y_other = (Y_CH2, Y_CH0) if mirror else (Y_CH0, Y_CH2)
    row_other = L_ROW if mirror else H_ROW
    n_items = [c("D", "d0"), g("O", "x0", LX), c("S", "s0"), g("O", "x1", LX), c("D", "d1"),
               g("O", "x2", LX), c("S", "s1"), g("O", "x3", LX), c("D", "d2")]
    pn, padn = draw_strip(pen, X_DL, n_items, "n")
    p_items = [c("D", "pd"), g("CLK", "pc0"), c("VPWR", "pv0"), g("CLK", "pc1"),
               c("S", "ps"), g("O", "px"), c("VPWR", "pv1")]
    pp, padp = draw_strip(pen, X_DL, p_items, "p")

    # DL: the nfet contacts on Y_N, the pfet drain on Y_P, a met1 column between at X_DL,
    # and li1 under the VPWR rail down to row 0's met1 column at the same x
    for k in ("d0", "d1", "d2"):
        pen.mcon(pn[k], Y_N)
    pen.met1_bar(pn["d0"] - 0.145, pn["d2"] + 0.145, Y_N)
    pen.mcon(pp["pd"], Y_P)
    pen.met1_column(X_DL, Y_N, Y_P)
    x = pen.X(X_DL)
    rect(cell, "li1", x - h, Y_P - r.mcon / 2, x + h, T.ROWS[1].y(padp["pd"][0]) + 0.01)

    # CLK: the two precharge gates joined on the rail side; the poly continues down under
    # the rail into row 0's empty pfet band, then across to the switches' contact
    pen.rect("poly", pp["pc0"] - 0.075, P1 + 0.075, pp["pc1"] + 0.075, P1 + 0.225)
    y_jog = 1.95                              # row-0 local y of the horizontal run
    y_top = T.ROWS[1].y(P1 + 0.225)
    xa, xb = pen.X(pp["pc0"]), xl1
    rect(cell, "poly", xa - 0.075, y_jog, xa + 0.075, y_top)
    rect(cell, "poly", min(xa, xb) - 0.075, y_jog, max(xa, xb) + 0.075, y_jog + 0.15)
    rect(cell, "poly", xb - 0.075, L_ROW, xb + 0.075, y_jog + 0.15)

    # VPWR sources of the pfets to the rail, jogging away from the DL crossing
    for k in ("pv0", "pv1"):
        pen.supply(pp[k], "p", padp[k], toward=pp[k] + 1)

    # own node: nfet contacts up, pfet drain down, to its bus
    for k in ("s0", "s1"):
        pen.li_column(pn[k], padn[k][1] - 0.01, y_own + r.mcon / 2)
        pen.mcon(pn[k], y_own)
    # the pfet drain sits 0.28 from s0: its li1 comes down and joins s0's column
    pen.li_column(pp["ps"], y_own - r.mcon / 2, padp["ps"][0] + 0.01)
    pen.li(pn["s0"], y_own - r.mcon / 2, pp["ps"], y_own + r.mcon / 2)

    # cross gates (the other node): the four nfet gates bridged above the nfets, the pfet
    # gate run down into the channel, one contact between them on the other's track
    xs = [pn[f"x{k}"] for k in range(4)]
    pen.rect("poly", xs[0] - LX / 2, BRIDGE[0], xs[-1] + LX / 2, BRIDGE[1])
    x_pad = round(pp["ps"] + 0.345, 4)
    pad_half = r.licon / 2 + r.licon_poly_enc2
    pen.rect("poly", pn["d1"] - 0.075, BRIDGE[0], pn["d1"] + 0.075, row_other + pad_half)
    pen.rect("poly", pp["px"] - 0.075, row_other - pad_half, pp["px"] + 0.075, P0 - r.poly_ext)
    pen.rect("poly", min(pn["d1"], pp["px"]) - 0.075, row_other - pad_half,
             max(pn["d1"], pp["px"], x_pad) + 0.075, row_other + pad_half)
    pen.poly_contact(x_pad, row_other)
    pen.mcon(x_pad, y_other)
    return {"n": pn, "p": pp, "pen": pen, "x_pad": x_pad}


def _latch(cell: gdstk.Cell, q: float) -> list:
    """The SR latch QI = !(SNL & QBI), QBI = !(SNR & QI) and the driver Q = !QBI, in row 1
    between the two halves; gate columns c1 (QBI, driver), a (SNL), b (QBI), d (QI), e (SNR).

        n: Q |c1| VGND |a| . |b| QI      QBI |d| . |e| VGND
        p: Q |c1| VPWR |a| QI |b| VPWR |d| QBI |e| VPWR

    Contact-to-gate distances of 0.345 where a li1 column runs beside a gate contact.
    Returns the Q pin.
    """
    r = rules()
    h = r.li_w / 2
    pen = RowPen(cell, T.ROWS[1])
    n1 = [c("Q", "q"), g("QBI", "c1", gap=0.13), c("VGND", "v0"), g("SNL", "a", gap=0.05),
          g("QBI", "b", gap=0.33), c("QI", "qi")]
    n2 = [c("QBI", "qb"), g("QI", "d", gap=0.13), g("SNR", "e", gap=0.33), c("VGND", "v1")]
    pp_items = [c("Q", "q"), g("QBI", "c1", gap=0.13), c("VPWR", "v0"), g("SNL", "a", gap=0.05),
                c("QI", "qi", gap=0.13), g("QBI", "b", gap=0.13), c("VPWR", "v1"),
                g("QI", "d", gap=0.69), c("QBI", "qb", gap=0.13), g("SNR", "e", gap=0.13),
                c("VPWR", "v2")]
    pn1, padn1 = draw_strip(pen, q, n1, "n")
    pn2, padn2 = draw_strip(pen, round(pn1["qi"] + 0.56, 4), n2, "n")
    pp, padp = draw_strip(pen, q, pp_items, "p")
    for k, x in list(pn1.items()) + list(pn2.items()):
        if k in pp and abs(pp[k] - x) > 1e-6 and k not in ("qi", "qb", "v0", "v1"):
            raise ValueError(f"latch gate {k}: n at {x}, p at {pp[k]}")
    # gate poly through the channel (n and p share each gate column)
    for k in ("c1", "a", "b", "d", "e"):
        pen.rect("poly", pp[k] - 0.075, N1, pp[k] + 0.075, P0)
    # supplies
    pen.li_column(pn1["v0"], -r.mcon / 2, padn1["v0"][0] + 0.01)
    pen.li_column(pn2["v1"], -r.mcon / 2, padn2["v1"][0] + 0.01)
    for k in ("v0", "v1", "v2"):
        pen.supply(pp[k], "p", padp[k])
    # Q: n and p drains joined through the channel; the pin reaches a track on the left
    pen.li_column(pp["q"], padn1["q"][0], padp["q"][1])
    # the pin reaches an x track on the pfet-contact track (2.21), where no met1 runs
    y_q = 2.21
    tx = _track_x(pp["q"] - 0.6, pp["v0"] - h - r.li_s, pp["q"])
    q_pin = (min(tx, pp["q"]) - h, y_q - h, max(tx, pp["q"]) + h, y_q + h)
    pen.li(*q_pin)
    # QBI: driver and latch gates (c1, b) contacted on the middle row, both drains, on the
    # latch track
    for k in ("c1", "b"):
        pen.poly_contact(pp[k], M_ROW)
        pen.mcon(pp[k], Y_LATCH)
    pen.li_column(pn2["qb"], padn2["qb"][1] - 0.01, Y_LATCH + r.mcon / 2)
    pen.mcon(pn2["qb"], Y_LATCH)
    pen.li_column(pp["qb"], Y_LATCH - r.mcon / 2, padp["qb"][0] + 0.01)
    pen.mcon(pp["qb"], Y_LATCH)
    pen.met1_bar(pp["c1"] - 0.145, pp["qb"] + 0.145, Y_LATCH)
    # QI: the two drains joined by a low li1 bar under the middle-row contacts; met1 over
    # the nfet contacts to the gate d, whose contact drops to it by li1
    y_bar = 0.76
    pen.li_column(pp["qi"], y_bar - h, padp["qi"][0] + 0.01)
    pen.li_column(pn1["qi"], padn1["qi"][1] - 0.01, y_bar + h)
    pen.li(pp["qi"] - h, y_bar - h, pn1["qi"] + h, y_bar + h)
    pen.mcon(pn1["qi"], Y_N)
    pen.poly_contact(pp["d"], L_ROW)
    pen.li_column(pp["d"], Y_N - r.mcon / 2, L_ROW)
    pen.mcon(pp["d"], Y_N)
    pen.met1_bar(pn1["qi"] - 0.145, pp["d"] + 0.145, Y_N)
    # SNL (a) on the low row to its bus; SNR (e) contacted right of its gate on the high row
    pen.poly_contact(pp["a"], L_ROW)
    pen.mcon(pp["a"], Y_CH0)
    x_e = pn2["v1"]
    pad_half = r.licon / 2 + r.licon_poly_enc2
    pen.rect("poly", pp["e"] - 0.075, H_ROW - pad_half, x_e, H_ROW + pad_half)
    pen.poly_contact(x_e, H_ROW)
    pen.mcon(x_e, Y_CH2)
    points = {"QI": (round((pp["qi"] + pn1["qi"]) / 2, 4), T.ROWS[1].y(y_bar)),
              "QBI": (pp["qb"], T.ROWS[1].y((Y_LATCH + P0) / 2))}
    return [("Q", q_pin)], points


def _draw() -> tuple[gdstk.Cell, dict[str, tuple[float, float]]]:
    """The cell and the cell coordinates of its named inner points (probes)."""
    T.check_canvas_matches()
    cell = gdstk.Cell(NAME)
    draw_frame(cell, WIDTH)
    from estrel.layout.draw import strip_positions
    items = _row0_items()
    length = strip_positions(0.0, items)[items[-1].key]
    x0 = round(round((WIDTH - length) / 2 / 0.005) * 0.005, 4)
    pos0, pins0 = _row0(cell, x0)
    for net, (x0_, y0_, x1_, y1_) in pins0:
        lo, hi = T.ROWS[0].span(y0_, y1_)
        rect(cell, "li1.pin", x0_, lo, x1_, hi)
        label(cell, "li1.label", net, (x0_ + x1_) / 2, (lo + hi) / 2)
    left = _sa_half(cell, False, pos0["xl1"])
    right = _sa_half(cell, True, pos0["xr2"])
    pins1, latch_points = _latch(cell, LATCH_Q)
    # the sense-node buses across row 1: SNL low, SNR high
    pen1 = RowPen(cell, T.ROWS[1])
    xs_snl = [left["n"]["s0"], right["pen"].X(right["x_pad"])]
    xs_snr = [left["x_pad"], right["pen"].X(right["n"]["s0"])]
    pen1.met1_bar(min(xs_snl) - 0.145, max(xs_snl) + 0.145, Y_CH0)
    pen1.met1_bar(min(xs_snr) - 0.145, max(xs_snr) + 0.145, Y_CH2)
    for net, (x0_, y0_, x1_, y1_) in pins1:
        lo, hi = T.ROWS[1].span(y0_, y1_)
        rect(cell, "li1.pin", x0_, lo, x1_, hi)
        label(cell, "li1.label", net, (x0_ + x1_) / 2, (lo + hi) / 2)
    # points on li1 of inner nets: the sense nodes on their nfet contacts' columns (between
    # the contact and the bus), the bank nodes on a contact, DL/DR where they cross the rail
    y_sn = T.ROWS[1].y((T.NDIFF[1] + Y_CH0) / 2)
    points = {"SNL": (left["n"]["s0"], y_sn), "SNR": (right["pen"].X(right["n"]["s0"]), y_sn),
              "XL": (pos0["xl3"], T.NCONTACT_Y), "XR": (pos0["xr0"], L_ROW),
              "DL": (X_DL, T.ROW_HEIGHT), "DR": (round(WIDTH - X_DL, 4), T.ROW_HEIGHT),
              **latch_points}
    return cell, points


def esmaj3sa_1() -> gdstk.Cell:
    """The cell's layout, with pins; a pure function of the template, the rules and the circuit."""
    return _draw()[0]


@cache
def probes() -> dict[str, tuple[float, float, str]]:
    """Inner nets with a point on their li1 (estrel.signoff.extract probes): the sense
    nodes, the bank, switch and latch nodes."""
    points = _draw()[1]
    return {net: (snap(x), snap(y), "li1") for net, (x, y) in points.items()}

