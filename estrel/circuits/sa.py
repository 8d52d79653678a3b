"""Sense-amplifier threshold flip-flop (sa style): Q <= (sum w_i x_i >= T) on the rising CLK edge.

One function of (name, inputs, weights, threshold) gives the transistor table of any cell of
the style; esmaj3sa_1 is ``sa_circuit("esmaj3sa_1", ("A", "B", "C"), (1, 1, 1), 2)``.

Topology (names as in the table):

  banks     input bank XL -> VGND: w_i fingers gated by each input (weight by width);
            reference bank XR -> VGND: T - 1 fingers gated by VPWR (the reference units)
            and the tie-breaker MNH0 + MNH1, two unit fingers in series gated by VPWR: half
            a unit of conductance drawn with the very same device as the unit; then
            fingers gated by VGND (dummies) until XR has as many finger drains as XL, so
            XL and XR carry the same diffusion.  Every bank finger is one device,
            W_FINGER x L_BANK.  A sum of exactly T beats T - 1/2 units, a sum of T - 1
            loses to it, each by half a unit.
  switches  DL -> XL and DR -> XR, gated by CLK: the evaluation switches.
  latch     SNL -> DL gated by SNR and SNR -> DR gated by SNL (cross-coupled nfets), and
            the cross-coupled pfets SNL/SNR -> VPWR: a sense amplifier on SNL/SNR.
  precharge SNL, SNR, DL, DR pulled to VPWR while CLK is low.
  output    SR latch of two NAND gates, QI = !(SNL & QBI), QBI = !(SNR & QI), the sense
            node on the bottom nfet of each stack; Q = !QBI.

While CLK is low the sense nodes SNL/SNR and the switch nodes DL/DR are precharged high; the
bank drains XL/XR sit at VGND through their banks (the reference bank is always on), so
when CLK rises each bank works in triode with its full gate drive: a bank's conductance, not
its threshold voltage, decides, which keeps the kit's large minimum-device mismatch out of
the decision (see the datasheet, "Tie margin and mismatch").  The side with more
conductance pulls its sense node low: SNL low sets QI = 1, SNR low resets it.

All pfets are pfet_01v8_hvt, the precharge pfets on CLK included (datasheet, "Device
choice").  Sizes were chosen with a mismatch Monte Carlo at the tie vectors (ss, -40 C the
worst corner): the cross-coupled nfets carry most of the offset, then the switches, so
both are 0.30 um long and four fingers wide; the bank fingers are 0.40 um long.
"""
from __future__ import annotations

from estrel.circuits.netlist import CellCircuit, Fet

N, P = "nfet_01v8_sc", "pfet_01v8_hvt"
W_FINGER = 0.42          # every nfet finger: the template's nfet band
WP = 0.64                # every pfet: the template's pfet band
L_BANK = 0.40            # bank fingers (one weight unit each)
L_SWITCH = 0.30          # evaluation switches, 4 fingers each
L_CROSS = 0.30           # cross-coupled nfets, 4 fingers each
SWITCH_FINGERS = 4
CROSS_FINGERS = 4

# Internal nets of the style (the layout generator labels these for probing)
SENSE_NODES = ("SNL", "SNR")


def bank_fingers(inputs: tuple[str, ...], weights: tuple[int, ...], threshold: int
                 ) -> tuple[list[tuple[str, str]], list[tuple[str, str]]]:
    """(input bank, reference bank) as lists of (finger name, gate net), one finger a unit.

    The reference bank lists its T - 1 unit fingers, then the tie-breaker's two series
    fingers MNH0 (drain on XR) and MNH1 (source on VGND), then VGND-gated dummies so that
    as many fingers touch XR as touch XL.
    """
    left = [(f"MN{p}{k}", p) for p, w in zip(inputs, weights) for k in range(w)]
    right = [(f"MNREF{k}", "VPWR") for k in range(threshold - 1)]
    right += [("MNH0", "VPWR"), ("MNH1", "VPWR")]
    dummies = len(left) - threshold      # XR drains: T - 1 units + MNH0 + dummies
    if dummies < 0:
        raise ValueError(f"threshold {threshold} above the input bank's {len(left)} units")
    right += [(f"MNDUM{k}", "VGND") for k in range(dummies)]
    return left, right


def sa_circuit(name: str, inputs: tuple[str, ...], weights: tuple[int, ...], threshold: int
               ) -> CellCircuit:
    left, right = bank_fingers(inputs, weights, threshold)
    fets: list[Fet] = []
    fets += [Fet(n, N, "XL", g, "VGND", W_FINGER, L_BANK) for n, g in left]
    for n, g in right:
        # the tie-breaker's two fingers in series through the inner node nh
        d, src = {"MNH0": ("XR", "nh"), "MNH1": ("nh", "VGND")}.get(n, ("XR", "VGND"))
        fets.append(Fet(n, N, d, g, src, W_FINGER, L_BANK))
    for k in range(SWITCH_FINGERS):
        fets.append(Fet(f"MSWL{k}", N, "DL", "CLK", "XL", W_FINGER, L_SWITCH))
        fets.append(Fet(f"MSWR{k}", N, "DR", "CLK", "XR", W_FINGER, L_SWITCH))
    for k in range(CROSS_FINGERS):
        fets.append(Fet(f"MXL{k}", N, "SNL", "SNR", "DL", W_FINGER, L_CROSS))
        fets.append(Fet(f"MXR{k}", N, "SNR", "SNL", "DR", W_FINGER, L_CROSS))
    fets += [
        Fet("MPXL", P, "SNL", "SNR", "VPWR", WP),
        Fet("MPXR", P, "SNR", "SNL", "VPWR", WP),
        Fet("MPSL", P, "SNL", "CLK", "VPWR", WP),
        Fet("MPSR", P, "SNR", "CLK", "VPWR", WP),
        Fet("MPDL", P, "DL", "CLK", "VPWR", WP),
        Fet("MPDR", P, "DR", "CLK", "VPWR", WP),
        # SR latch: QI = !(SNL & QBI), QBI = !(SNR & QI); sense node on the bottom nfet
        Fet("MSN1", N, "QI", "QBI", "ns1", W_FINGER),
        Fet("MSN2", N, "ns1", "SNL", "VGND", W_FINGER),
        Fet("MSP1", P, "QI", "SNL", "VPWR", WP),
        Fet("MSP2", P, "QI", "QBI", "VPWR", WP),
        Fet("MRN1", N, "QBI", "QI", "nr1", W_FINGER),
        Fet("MRN2", N, "nr1", "SNR", "VGND", W_FINGER),
        Fet("MRP1", P, "QBI", "SNR", "VPWR", WP),
        Fet("MRP2", P, "QBI", "QI", "VPWR", WP),
        # output driver
        Fet("MNQ", N, "Q", "QBI", "VGND", W_FINGER),
        Fet("MPQ", P, "Q", "QBI", "VPWR", WP),
    ]
    pins = (*inputs, "CLK", "VGND", "VNB", "VPB", "VPWR", "Q")
    return CellCircuit(name=name, pins=pins, fets=tuple(fets))


CIRCUIT = sa_circuit("esmaj3sa_1", ("A", "B", "C"), (1, 1, 1), 2)
