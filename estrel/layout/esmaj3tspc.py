"""esmaj3tspc_1: a static mirror majority gate feeding a TSPC flip-flop, double height.

Row 0 (lower) holds the majority gate and its inverter:

    n: x2 |C| MB |A| x1 |B| VGND |A| x2 |B| VGND |MB| D
    p: y2 |C| MB |A| y1 |B| VPWR |A| y2 |B| VPWR |MB| D

Row 1 (upper, mirrored) holds the TSPC flip-flop; left the output stage, right the
clocked first and second stages:

    n: Q |QB| VGND |Y| c |CLK| QB        X |D| VGND |CLK| b |X| Y
    p: Q |QB| VPWR |Y| QB           X |CLK| a |D| VPWR |CLK| Y

D crosses from row 0 to row 1 as the poly gate of the D pair: it passes right of the
row-0 diffusion, under the VPWR rail, and is contacted in row 0's channel next to the
inverter output. Gate pitch is 0.46 where the diffusion between two gates stays local and
0.69 where a li1 wire must run through the channel between two poly contacts.

Wiring: li1 inside each row, met1 for the jumps that would cross li1 (x2, y2, MB in row 0;
Y and CLK in row 1). Pins A, B, C, CLK, Q are li1 shapes covering hd track crossings.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from estrel.tech import template as T
from estrel.tech.technology import rules
from estrel.layout.draw import RowPen, contact_end, draw_frame, label, rect

NAME = "esmaj3tspc_1"
WIDTH = 12 * T.SITE_WIDTH          # 5.52 um

L_ROW, M_ROW, H_ROW = T.CHANNEL_LO, T.CHANNEL_MID, T.CHANNEL_HI
# High-row li1 wires reach 0.01 further so an mcon on track y = 1.53 (row 1: 3.91) fits.
H_UP = 0.01
N0, N1 = T.NDIFF
P0, P1 = T.PDIFF


@dataclass(frozen=True)
class Pin:
    net: str
    row: int
    box: tuple[float, float, float, float]     # row-local li1 box


def _row0(cell: gdstk.Cell) -> list[Pin]:
    """Mirror majority gate MB = !maj(A,B,C) and the inverter D = maj(A,B,C)."""
    pen = RowPen(cell, T.ROWS[0])
    h = rules().li_w / 2
    pad_h = rules().licon / 2 + rules().li_licon_enc2
    # columns (x in um)
    d0, g0, d1, g1, d2, g2, d3 = 0.46, 0.69, 1.035, 1.38, 1.61, 1.84, 2.07
    g3, d4, g4, d5, g5, d6 = 2.30, 2.53, 2.76, 2.99, 3.22, 3.56
    x0, _ = contact_end(d0)
    _, x1 = contact_end(d6)
    pen.diff(x0, x1, N0, N1)
    pen.diff(x0, x1, P0, P1)
    pen.cmos_gate(g0, True, True, H_ROW)    # C
    pen.cmos_gate(g1, True, True, L_ROW)    # A
    pen.cmos_gate(g2, True, True, H_ROW)    # B
    pen.cmos_gate(g3, True, True, L_ROW)    # A
    pen.cmos_gate(g4, True, True, H_ROW)    # B
    pen.cmos_gate(g5, True, True, L_ROW)    # MB -> inverter
    npad = {x: pen.diff_contact(x, T.NCONTACT_Y) for x in (d0, d1, d3, d4, d5, d6)}
    ppad = {x: pen.diff_contact(x, T.PCONTACT_Y) for x in (d0, d1, d3, d4, d5, d6)}
    for x in (d3, d5):
        pen.supply(x, "n", npad[x])
        pen.supply(x, "p", ppad[x])
    # A: both A gates joined by a tall li1 bar on the low row (covers track y = 0.85)
    pen.li(g1 - h, L_ROW - pad_h, g3 + h, L_ROW + pad_h)
    # B: both B gates joined on the high row (covers track y = 1.53)
    pen.li_bar_up(g2, g4, H_ROW, H_UP)
    # MB: n and p drains joined through the channel, then met1 to the inverter gate
    pen.li_column(d1, npad[d1][0], ppad[d1][1])
    pen.li_column(g5, L_ROW, M_ROW + rules().mcon / 2)
    pen.mcon(d1, M_ROW)
    pen.mcon(g5, M_ROW)
    pen.met1_bar(d1, g5, M_ROW)
    # x2 / y2: the two halves of the C-branch node, met1 beside each diffusion
    for pads, y in ((npad, 0.50), (ppad, 2.20)):
        pen.mcon(d0, y)
        pen.mcon(d4, y)
        pen.met1_bar(d0, d4, y)
    # D: inverter output through the channel and over to the D poly contact (row 1's gate)
    pen.li_column(d6, npad[d6][0], ppad[d6][1])
    pen.li(d6 - h, M_ROW - h, D_GATE_X + h, M_ROW + h)
    # pins; C's contact li1 stretched left to x track 0.23
    pen.li(T.TRACK_X_OFFSET - h, H_ROW - pad_h, g0 + h, H_ROW + pad_h)
    return [
        Pin("A", 0, (g1 - h, L_ROW - pad_h, g3 + h, L_ROW + pad_h)),
        Pin("B", 0, (g2 - h, H_ROW - h, g4 + h, H_ROW + h + H_UP)),
        # C reaches x track 0.23: on its own x track the router's via would come within
        # met1.2 of the MB mcon beside it
        Pin("C", 0, (T.TRACK_X_OFFSET - h, H_ROW - pad_h, g0 + h, H_ROW + pad_h)),
    ]


D_GATE_X = 3.91
# Points (cell coordinates, um) on the li1 of the flip-flop's inner nets, for
# extract(..., probes=PROBES): row 1 is mirrored, so y = T.ROWS[1].y(local) = 5.44 - local.
#   X:  the first-stage n-drain column (xn = D_GATE_X - 0.345) where it meets the X bar
#       on the low row;
#   Y:  the high-row bar joining the second stage's p drain (4.715) and n drain (5.175);
#   QB: the high-row bar from the output-inverter gate (0.69) to the n drain (2.205).
PROBES = {
    "X": (3.565, T.ROWS[1].y(L_ROW), "li1"),
    "Y": (4.945, T.ROWS[1].y(H_ROW), "li1"),
    "QB": (1.61, T.ROWS[1].y(H_ROW), "li1"),
}


def _row1(cell: gdstk.Cell) -> list[Pin]:
    """TSPC flip-flop: X = !D (CLK low), Y = !X (CLK high), QB = !Y, Q = !QB."""
    pen = RowPen(cell, T.ROWS[1])
    r = rules()
    h = r.li_w / 2
    pad_h = r.licon / 2 + r.li_licon_enc2
    # output stage and third stage (left)
    xq, c7, e2, c6, qbp, c5, qbn = 0.345, 0.69, 1.035, 1.38, 1.725, 1.86, 2.205
    # first and second stages (right); c1 is the D gate, shared with row 0
    c1 = D_GATE_X
    c0, c2 = c1 - 0.69, c1 + 0.46
    xp, xn, sup = c0 - 0.345, c0 + 0.345, c1 + 0.23
    c3 = c2 + 0.46
    yp, yn = c2 + 0.345, c3 + 0.345

    pen.diff(contact_end(xq)[0], contact_end(qbn)[1], N0, N1)
    pen.diff(contact_end(xq)[0], contact_end(qbp)[1], P0, P1)
    pen.diff(contact_end(xn)[0], contact_end(yn)[1], N0, N1)
    pen.diff(contact_end(xp)[0], contact_end(yp)[1], P0, P1)

    pen.cmos_gate(c7, True, True, H_ROW)    # QB -> output inverter
    pen.cmos_gate(c6, True, True, L_ROW)    # Y  -> third stage
    pen.cmos_gate(c5, True, False, L_ROW)   # CLK -> third stage foot
    pen.cmos_gate(c0, False, True, H_ROW)   # CLK -> first stage pfet
    pen.cmos_gate(c2, True, True, H_ROW)    # CLK -> second stage precharge / foot
    pen.cmos_gate(c3, True, False, L_ROW)   # X  -> second stage
    # D gate: from row 1's nfet end-cap down to its contact in row 0's channel
    pad_half = r.licon / 2 + r.licon_poly_enc2
    rect(cell, "poly", c1 - r.l / 2, M_ROW - pad_half, c1 + r.l / 2,
         T.ROWS[1].y(N0 - r.poly_ext))
    from estrel.layout.draw import poly_contact
    poly_contact(cell, c1, M_ROW)

    npad = {x: pen.diff_contact(x, T.NCONTACT_Y) for x in (xq, e2, qbn, xn, sup, yn)}
    ppad = {x: pen.diff_contact(x, T.PCONTACT_Y) for x in (xq, e2, qbp, xp, sup, yp)}
    for x in (e2, sup):
        pen.supply(x, "n", npad[x])
        pen.supply(x, "p", ppad[x])

    # Q: output through the channel, widened left to cover track x = 0.23
    q_left = T.TRACK_X_OFFSET - h - 0.0
    pen.li(min(q_left, xq - h), npad[xq][0], xq + h, ppad[xq][1])
    # QB: both drains and the output gate on the high row
    pen.li_bar_up(c7, qbn, H_ROW, H_UP)
    pen.li_column(qbp, H_ROW - h, ppad[qbp][1])
    pen.li_column(qbn, npad[qbn][0], H_ROW + h)
    # X: p drain, n drain and the second-stage gate on the low row
    pen.li_bar(xp, c3, L_ROW)
    pen.li_column(xp, L_ROW - h, ppad[xp][1])
    pen.li_column(xn, npad[xn][0], L_ROW + h)
    # Y: p and n drains on the high row, met1 over to the third-stage gate
    pen.li_bar_up(yp, yn, H_ROW, H_UP)
    pen.li_column(yp, H_ROW - h, ppad[yp][1])
    pen.li_column(yn, npad[yn][0], H_ROW + h)
    y_m1 = 0.76
    pen.li_column(c6, y_m1 - r.mcon / 2, L_ROW)
    pen.mcon(c6, y_m1)
    pen.mcon(yn, y_m1)
    pen.met1_bar(c6, yn, y_m1)
    # CLK: the two clocked gates of stages 1-2 on the high row (the pin), met1 to the
    # third-stage foot gate c5
    pen.li_bar_up(c0, c2, H_ROW, H_UP)
    clk_m1 = 1.16
    pen.li_column(c5, L_ROW, clk_m1 + r.mcon / 2)
    pen.mcon(c5, clk_m1)
    jog = 2.50
    w = r.met1_w / 2
    pen.met1_bar(c5, jog + w, clk_m1)
    pen.met1_column(jog, clk_m1 - w, H_ROW + w)
    pen.met1_bar(jog - w, c0, H_ROW)
    pen.mcon(c0, H_ROW)
    return [
        Pin("CLK", 1, (c0 - h, H_ROW - h, c2 + h, H_ROW + h + H_UP)),
        Pin("Q", 1, (min(q_left, xq - h), npad[xq][0], xq + h, ppad[xq][1])),
    ]


def esmaj3tspc_1() -> gdstk.Cell:
    """The cell's layout, with pins; a pure function of the template and the rules."""
    T.check_canvas_matches()
    cell = gdstk.Cell(NAME)
    draw_frame(cell, WIDTH)
    pins = _row0(cell) + _row1(cell)
    for pin in pins:
        row = T.ROWS[pin.row]
        x0, y0, x1, y1 = pin.box
        lo, hi = row.span(y0, y1)
        rect(cell, "li1.pin", x0, lo, x1, hi)
        label(cell, "li1.label", pin.net, (x0 + x1) / 2, (lo + hi) / 2)
    return cell
