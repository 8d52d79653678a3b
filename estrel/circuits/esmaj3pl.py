"""esmaj3pl_1: Q <= (A + B + C >= 2) on the rising edge of CLK, pulsed-latch style.

A local pulse generator and a latch that is transparent while the pulse P is high, with
the majority function merged into the latch input (SPEC.md, "pl").

  clock      CLK -> CKB -> CK, two inverters: the pulse generator sees a sharp edge
  buffer     whatever CLK's slew (without them a 0.2 ns CLK slew swallowed the pulse);
  pulse      CK -> three long-channel inverters -> CLKDB (CK delayed and inverted);
  generator  PB = !(CK & CLKDB) is low for about the chain's delay after each rising
             CLK edge; P = !PB is the pulse (high), PB its complement.
  input      two clocked nfet majority networks share the foot F, switched to VGND by P:
  stage      SETB is pulled low while P is high when A + B + C >= 2 (mirror network on
             A, B, C), RSTB when A + B + C < 2 (the same network on AN, BN, CN, the
             inputs inverted: !maj(A, B, C) = maj(!A, !B, !C)).  Exactly one network
             conducts for any input vector, so SETB and RSTB never meet through F.
             While P is low both are held high by their precharge pfets (gate P).
  latch      a NAND set/reset latch, M = !(SETB & MB), MB = !(RSTB & M): the set or
  and keeper reset pulse writes it; between pulses it keeps its state (the keeper).
  output     Q = !MB, the output driver.

Why this input stage and not a clocked CMOS mirror majority with a clocked keeper (the
first design tried): in that one the storage node is pulled up through three pfets in
series (the clock switch and two pfet_01v8_hvt of the mirror network), which at ss -40 C
needed a pulse of about 300 ps to write, four times what the pulse may be at ff 125 C for
the hold budget.  Here every write goes through nfets (the two networks), and the only
pfet on a write path is one NAND pull-up.  The foot switch sits at the bottom, so the
network nodes stay precharged through SETB/RSTB while P is low and share no charge when
the pulse opens.

Device choice: every data-path pfet is pfet_01v8_hvt and every nfet nfet_01v8.  The
pfets on the clock path are standard-Vt pfet_01v8: the clock buffer's two pull-ups, the
NAND's two pull-ups (gates CK and CLKDB), the P driver's pull-up and the two precharge
pfets (gate P): they set the rising edge of P (clock-to-Q) and how fast PB returns high,
which ends the pulse; with hvt there the pulse grew wider at ff 125 C, against the hold
budget.  The delay chain
is hvt with long channels (Sizes, below): long-channel devices slow with temperature as
the latch's nfet writes do.

Internal nets differ from every pin in more than case (SPICE and netgen ignore case).
"""
from __future__ import annotations

from dataclasses import dataclass

from estrel.circuits.netlist import CellCircuit, Fet

N, P_HVT, P_SVT = "nfet_01v8_sc", "pfet_01v8_hvt", "pfet_01v8"
WN, WP = 0.42, 0.64

PINS = ("A", "B", "C", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q")
CLOCK_BUFFER = ("CLK", "CKB", "CK")      # two inverters: CK is CLK with a sharp edge
CHAIN = ("CK", "C1", "C2", "CLKDB")       # the delay chain, CK to CLKDB


@dataclass(frozen=True)
class Sizes:
    """What sets the pulse and the write: gate lengths of the chain's nfets and pfets,
    fingers (of WN / WP) of the network devices, the foot, the P driver and the latch's
    set/reset devices (the pull-up a SETB/RSTB pulse turns on and the nfet stack it cuts)."""
    chain_ln: float = 0.20
    chain_lp: float = 0.20
    network: int = 2
    foot: int = 3
    p_driver: int = 2
    latch: int = 1


# Set on the extracted layout (pulse at 50 % / write time of the slowest vector, ps):
#   chain L 0.30: ss -40 C 312 / 229, ss 125 C 309 / 250, ff 125 C pulse 219;
#   chain L 0.35: 376 / 229, 394 / 250, ff 125 C 281 (more margin, a later pulse end).
# One finger per network device and per latch device keeps the cell at 32 sites (the
# abutment harness's limit); two fingers each and a fourth foot finger wrote 30 % faster
# on the schematic but did not fit.  Long chain devices (n and p alike, one poly each) make
# the pulse slow down with temperature as the nfet writes do: with L 0.20 and the writes
# of two-finger networks the pulse fell short at ss 125 C (124 against 136 ps, schematic).
SIZES = Sizes(chain_ln=0.30, chain_lp=0.30, network=1, foot=3, p_driver=2, latch=1)


def _chain(z: Sizes) -> list[Fet]:
    fets = []
    for k, (a, y) in enumerate(zip(CLOCK_BUFFER, CLOCK_BUFFER[1:])):
        fets += [Fet(f"MNK{k}", N, y, a, "VGND", WN), Fet(f"MPK{k}", P_SVT, y, a, "VPWR", WP)]
    for k, (a, y) in enumerate(zip(CHAIN, CHAIN[1:]), 1):
        fets += [Fet(f"MNC{k}", N, y, a, "VGND", WN, z.chain_ln),
                 Fet(f"MPC{k}", P_HVT, y, a, "VPWR", WP, z.chain_lp)]
    return fets


def _network(out: str, a: str, b: str, c: str, tag: str, fingers: int) -> list[Fet]:
    """Mirror majority pull-down of ``out`` onto the foot F: out-a-x-b-F and
    out-c-y-(a | b)-F, every device ``fingers`` fingers."""
    x, y = f"X{tag}", f"Y{tag}"
    devices = [("A1", out, a, x), ("B1", x, b, "F"), ("C", out, c, y), ("A2", y, a, "F"),
               ("B2", y, b, "F")]
    return [Fet(f"MN{tag}{name}_{k}", N, d, g, s, WN) for name, d, g, s in devices
            for k in range(fingers)]


def _fingers(name: str, device: str, d: str, g: str, s: str, w: float, n: int) -> list[Fet]:
    return [Fet(f"{name}_{k}", device, d, g, s, w) for k in range(n)]


def pl_circuit(name: str = "esmaj3pl_1", z: Sizes = SIZES) -> CellCircuit:
    fets = _chain(z)
    # PB = !(CK & CLKDB); P = !PB
    fets += [Fet("MNN1", N, "PB", "CK", "NN", WN), Fet("MNN2", N, "NN", "CLKDB", "VGND", WN),
             Fet("MPN1", P_SVT, "PB", "CK", "VPWR", WP),
             Fet("MPN2", P_SVT, "PB", "CLKDB", "VPWR", WP)]
    fets += _fingers("MNP", N, "P", "PB", "VGND", WN, z.p_driver)
    fets += _fingers("MPP", P_SVT, "P", "PB", "VPWR", WP, z.p_driver)
    # inputs inverted for the reset network
    for pin in ("A", "B", "C"):
        fets += [Fet(f"MNI{pin}", N, f"{pin}N", pin, "VGND", WN),
                 Fet(f"MPI{pin}", P_HVT, f"{pin}N", pin, "VPWR", WP)]
    fets += _network("SETB", "A", "B", "C", "S", z.network)
    fets += _network("RSTB", "AN", "BN", "CN", "R", z.network)
    fets += _fingers("MNF", N, "F", "P", "VGND", WN, z.foot)
    fets += [Fet("MPRS", P_SVT, "SETB", "P", "VPWR", WP), Fet("MPRR", P_SVT, "RSTB", "P", "VPWR", WP)]
    # NAND set/reset latch: M = !(SETB & MB), MB = !(RSTB & M)
    for out, pulse, other, inner in (("M", "SETB", "MB", "NM"), ("MB", "RSTB", "M", "NB")):
        fets += _fingers(f"MP{out}1", P_HVT, out, pulse, "VPWR", WP, z.latch)
        fets += [Fet(f"MP{out}2", P_HVT, out, other, "VPWR", WP)]
        fets += _fingers(f"MN{out}1", N, out, pulse, inner, WN, z.latch)
        fets += _fingers(f"MN{out}2", N, inner, other, "VGND", WN, z.latch)
    # output driver
    fets += [Fet("MNQ", N, "Q", "MB", "VGND", WN), Fet("MPQ", P_HVT, "Q", "MB", "VPWR", WP)]
    return CellCircuit(name=name, pins=PINS, fets=tuple(fets))


CIRCUIT = pl_circuit()
