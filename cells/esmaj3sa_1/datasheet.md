# esmaj3sa_1

Registered threshold gate, SA style: on the rising edge of CLK,
Q <= (A + B + C >= 2). Pins A, B, C, CLK, Q; supplies VPWR, VGND,
bodies VPB, VNB. Double-height cell (5.44 um, two sky130_fd_sc_hd rows, VGND on both
outer rails, VPWR in the middle) on site `estrel_dbl`.

![layout](layout.png)

## Figures

Measured with ngspice on the Magic-extracted netlist (parasitic capacitance), sky130 tt
models, 27 C, 1.8 V, on the bench of `estrel/signoff/characterize.py`. The column
esmaj3tspc_1 is the library's other cell with this function, on the same bench. The last
column is sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, extracted the same way
and run on the same bench (–: a pin it does not have). Each input is driven with the others
at the levels where it alone decides Q, nearest the tie. Delays 50 %-50 %, slews 20 %-80 %;
setup and hold at a 10 % clock-to-Q push-out (as the kit's Liberty) with Q still right at
the next rising CLK edge, at least 5 ns later, at 10 ps CLK and data slew and 5 fF; energy
(drawn from VPWR and VPB) over a 5.14 ns cycle with 5 fF on Q (each column at its own bench
period: esmaj3sa_1 5.14 ns, esmaj3tspc_1 4.00 ns, maj3_1 + dfxtp_1 4.00 ns). Clock-only
energy is given with the input at 0 (D = 0, Q = 0) and at 1 (D = 1, Q = 1), not their mean;
the larger of the two is the one to quote.

| Figure | Unit | esmaj3sa_1 | esmaj3tspc_1 | maj3_1 + dfxtp_1 |
|---|---|---|---|---|
| Area | um2 | 55.05 | 30.03 | 30.03 |
| Size | um | 10.12 x 5.44 | 5.52 x 5.44 | 3.68 + 7.36 x 2.72 |
| Clock-to-Q, Q rise (10 ps CLK, 0.5 fF) | ps | 421.0 | 77.3 | 271.6 |
| Clock-to-Q, Q rise (10 ps CLK, 5 fF) | ps | 481.7 | 132.9 | 307.9 |
| Clock-to-Q, Q fall (10 ps CLK, 0.5 fF) | ps | 374.7 | 145.0 | 286.8 |
| Clock-to-Q, Q fall (10 ps CLK, 5 fF) | ps | 418.2 | 176.0 | 310.2 |
| Setup, A rise | ps | -11.1 | 123.2 | 212.5 |
| Setup, A fall | ps | -18.3 | 313.3 | 471.6 |
| Setup, B rise | ps | -11.1 | 123.2 | 210.2 |
| Setup, B fall | ps | -18.3 | 333.6 | 414.0 |
| Setup, C rise | ps | -12.3 | 110.3 | 212.5 |
| Setup, C fall | ps | -18.3 | 309.1 | 411.6 |
| Hold, A rise | ps | 53.6 | -84.5 | -152.9 |
| Hold, A fall | ps | 72.1 | -239.5 | -390.8 |
| Hold, B rise | ps | 53.6 | -84.5 | -154.0 |
| Hold, B fall | ps | 72.1 | -267.9 | -325.4 |
| Hold, C rise | ps | 53.6 | -74.1 | -158.1 |
| Hold, C fall | ps | 72.1 | -252.4 | -320.2 |
| CLK capacitance | fF | 11.83 | 3.66 | 1.95 |
| A capacitance | fF | 1.49 | 3.29 | 2.84 |
| B capacitance | fF | 1.49 | 3.36 | 2.65 |
| C capacitance | fF | 1.48 | 1.64 | 3.20 |
| Energy per cycle, Q toggling (load energy removed) | fJ | 88.3 | 35.3 | 95.3 |
| Energy per cycle, clock only, D = 0 (Q = 0) | fJ | 68.3 | 20.1 | 41.6 |
| Energy per cycle, clock only, D = 1 (Q = 1) | fJ | 67.2 | 0.1 | 41.6 |
| Sense node that fell, end of evaluation (worst of tt 27 C, ss -40/125 C) | V | 0.000 | – | – |
| Other sense node, end of evaluation (worst) | V | 1.800 | – | – |
| Other sense node, deepest dip during evaluation (worst) | V | 1.195 | – | – |
| Tie margin, sum = T (input high level lowered) | mV | 311 | – | – |
| Tie margin, sum = T - 1 (input high level raised) | mV | > 600 | – | – |
| Tie margin, sum = T - 1, tie-breaker dropped | mV | -80 | – | – |
| Mismatch Monte Carlo tt_mm -40 C: wrong tie decisions | decisions | 0 of 240 | – | – |
| Mismatch Monte Carlo tt_mm 27 C: wrong tie decisions | decisions | 0 of 240 | – | – |
| Mismatch Monte Carlo tt_mm 125 C: wrong tie decisions | decisions | 0 of 240 | – | – |
| Mismatch Monte Carlo ss_mm -40 C: wrong tie decisions | decisions | 0 of 240 | – | – |
| Mismatch Monte Carlo ff_mm 125 C: wrong tie decisions | decisions | 0 of 240 | – | – |

![delay versus load](delay_vs_load.png)

## Weights and the half unit

Every bank finger is one and the same device, nfet_01v8 W 0.42 um x L 0.40 um (the template's
nfet band; W >= 0.42 um, so Magic extracts what the CDL names, sky130_fd_pr__nfet_01v8). An
input of weight w is w fingers in parallel (weight by width). The reference bank holds T - 1
unit fingers gated by VPWR and the tie-breaker: two unit fingers in series, also gated by
VPWR, half a unit of conductance (the banks work in triode, where two equal fingers in series
conduct half as much as one). A narrower or longer single device would also make half a unit,
but a different device: its narrow-width and short-channel offsets, and the kit's mismatch,
which grows steeply below W 0.42 x L 0.40, would not track the unit's. A VGND-gated dummy
finger gives the reference node XR as many finger drains as the input node XL.

## The banks in the layout

Row 0 is one diffusion strip: the left switches (CLK), the banks, the right switches. The
bank fingers are interleaved input, reference, reference (the two tie-breaker fingers
sharing their inner diffusion), input, input, reference (dummy), all vertical and of one
length, each with a VGND source on one side and its bank node on the other and diffusion
continuing on both sides, so every finger has the same neighbours. The sense amplifier in
row 1 is drawn once and mirrored about the cell's centre line.

## Topology: why the banks sit at VGND

While CLK is low the sense nodes SNL/SNR and the switch nodes DL/DR are precharged to VPWR;
the bank nodes XL/XR sit at VGND through their own fingers (the reference bank is always on).
When CLK rises the switches join each bank to its side of the sense amplifier, and the banks
conduct in triode with their full gate drive: the decision follows the banks' conductance
ratio, not their threshold voltages. With the banks in the classic StrongARM place (under the
cross-coupled pair, above a clocked foot) they start at a small overdrive, where the kit's
mismatch of a minimum finger (about 55 mV of threshold) outweighs half a unit: a mismatch Monte
Carlo of that arrangement gave 2 to 5 % wrong tie decisions. The sizes (bank L 0.40; switches
and cross-coupled nfets four fingers of L 0.30 each) were chosen by such Monte Carlo runs at
the tie vectors, ss -40 C being the worst corner.

## Sense nodes

Checked on the extracted netlist at tt 27 C, ss -40 C and ss 125 C for every vector: at the end
of evaluation the node that fell is at most 0.18 V and the other at least 1.62 V,
and the other never dips below 0.90 V during evaluation (the SR latch's NAND inputs stay on
their side of the switching point). Measured worst: 0.000 V, 1.800 V, dip 1.195 V.

## Tie margin and the planted fault

A tie vector is decided by half a unit. Its margin is measured as a handicap on the "1" inputs
against the right result: their high level lowered at sum = T, raised at sum = T - 1, at every
tie vector of the vector file (each right after a vector of the opposite result). The margin
is the largest handicap every tie vector of the class still survives (bisection, 8 steps
in -400..600 mV, tt 27 C): sum = T 311 mV, sum = T - 1 > 600 mV. With the tie-breaker
dropped (its two fingers removed from the extracted netlist) a sum of T - 1 ties dead even,
and its margin is -80 mV. CI drives a handicap of 100 mV at tt 27 C, ss -40 C and
ss 125 C: the cell must decide every tie vector right, the cell without its tie-breaker must
not, so the fault is caught by a measured margin, not by the luck of a parasitic asymmetry.

## Mismatch Monte Carlo

The vector sequence (2 ns clock) on the extracted netlist under the kit's mismatch
sections, 40 samples per run (seeds 1..40, ``setseed`` and ``reset`` in
one ngspice session per run): the wrong decisions at the tie vectors (sum = T and T - 1) and
at the others.

| section | temperature (C) | samples | tie decisions | wrong | wrong elsewhere |
|---|---|---|---|---|---|
| tt_mm | -40 | 40 | 240 | 0 | 0 |
| tt_mm | 27 | 40 | 240 | 0 | 0 |
| tt_mm | 125 | 40 | 240 | 0 | 0 |
| ss_mm | -40 | 40 | 240 | 0 | 0 |
| ff_mm | 125 | 40 | 240 | 0 | 0 |

## Device choice

Every pull-up is pfet_01v8_hvt, the four precharge pfets on CLK included. The spec allows
pfet_01v8 on the clock path; this cell does not need it: with hvt precharge pfets the cell
works at the 1 ns CLK-low half period of the Monte Carlo runs (ss -40 C among them), and hvt
keeps the leakage onto a sense node that is held low while CLK stays high small.
