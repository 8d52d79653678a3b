# esmaj3tspc_1

Registered threshold gate, TSPC style: on the rising edge of CLK,
Q <= (A + B + C >= 2). Pins A, B, C, CLK, Q; supplies VPWR, VGND,
bodies VPB, VNB. Double-height cell (5.44 um, two sky130_fd_sc_hd rows, VGND on both
outer rails, VPWR in the middle) on site `estrel_dbl`.

![layout](layout.png)

## Figures

Measured with ngspice on the Magic-extracted netlist (parasitic capacitance), sky130 tt
models, 27 C, 1.8 V, on the bench of `estrel/signoff/characterize.py`. The column esmaj3sa_1
is the library's other cell with this function, on the same bench. The last column is
sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, extracted the same way and run on
the same bench (–: a pin it does not have). Each input is driven with the others at the
levels where it alone decides Q, nearest the tie. Delays 50 %-50 %, slews 20 %-80 %; setup
and hold at a 10 % clock-to-Q push-out (as the kit's Liberty) with Q still right at the next
rising CLK edge, at least 5 ns later, at 10 ps CLK and data slew and 5 fF; energy (drawn
from VPWR and VPB) over a 4.00 ns cycle with 5 fF on Q (each column at its own bench period:
esmaj3tspc_1 4.00 ns, esmaj3sa_1 5.14 ns, maj3_1 + dfxtp_1 4.00 ns). Clock-only energy is
given with the input at 0 (D = 0, Q = 0) and at 1 (D = 1, Q = 1), not their mean; the larger
of the two is the one to quote.

| Figure | Unit | esmaj3tspc_1 | esmaj3sa_1 | maj3_1 + dfxtp_1 |
|---|---|---|---|---|
| Area | um2 | 30.03 | 55.05 | 30.03 |
| Size | um | 5.52 x 5.44 | 10.12 x 5.44 | 3.68 + 7.36 x 2.72 |
| Clock-to-Q, Q rise (10 ps CLK, 0.5 fF) | ps | 77.3 | 421.0 | 271.6 |
| Clock-to-Q, Q rise (10 ps CLK, 5 fF) | ps | 132.9 | 481.7 | 307.9 |
| Clock-to-Q, Q fall (10 ps CLK, 0.5 fF) | ps | 145.0 | 374.7 | 286.8 |
| Clock-to-Q, Q fall (10 ps CLK, 5 fF) | ps | 176.0 | 418.2 | 310.2 |
| Setup, A rise | ps | 123.2 | -11.1 | 212.5 |
| Setup, A fall | ps | 313.3 | -18.3 | 471.6 |
| Setup, B rise | ps | 123.2 | -11.1 | 210.2 |
| Setup, B fall | ps | 333.6 | -18.3 | 414.0 |
| Setup, C rise | ps | 110.3 | -12.3 | 212.5 |
| Setup, C fall | ps | 309.1 | -18.3 | 411.6 |
| Hold, A rise | ps | -84.5 | 53.6 | -152.9 |
| Hold, A fall | ps | -239.5 | 72.1 | -390.8 |
| Hold, B rise | ps | -84.5 | 53.6 | -154.0 |
| Hold, B fall | ps | -267.9 | 72.1 | -325.4 |
| Hold, C rise | ps | -74.1 | 53.6 | -158.1 |
| Hold, C fall | ps | -252.4 | 72.1 | -320.2 |
| CLK capacitance | fF | 3.66 | 11.83 | 1.95 |
| A capacitance | fF | 3.29 | 1.49 | 2.84 |
| B capacitance | fF | 3.36 | 1.49 | 2.65 |
| C capacitance | fF | 1.64 | 1.48 | 3.20 |
| Energy per cycle, Q toggling (load energy removed) | fJ | 35.3 | 88.3 | 95.3 |
| Energy per cycle, clock only, D = 0 (Q = 0) | fJ | 20.1 | 68.3 | 41.6 |
| Energy per cycle, clock only, D = 1 (Q = 1) | fJ | 0.1 | 67.2 | 41.6 |

![delay versus load](delay_vs_load.png)

## Device choice

Every pull-up is pfet_01v8_hvt and every pull-down nfet_01v8 (W 0.42 um, inside
areaid.standardc), as in sky130_fd_sc_hd. The spec allows standard-Vt pfet_01v8 on the clock
path; this cell does not use it: the clocked pfets (the first stage's series pfet and the
second stage's precharge pfet) meet the clock-to-Q above with hvt devices, and hvt keeps the
leakage of the dynamic nodes X, Y and QB lower, which is what sets a TSPC flip-flop's
minimum clock frequency.

## Circuit

Mirror majority gate (MB = !maj), inverter (D = maj), a 9-transistor true single-phase
clock flip-flop (stage 1: X = !D while CLK = 0; stage 2: Y precharged while CLK = 0,
Y = !X while CLK = 1; stage 3: QB = !Y while CLK = 1) and an output inverter. X, Y and QB
are dynamic while CLK holds one level; the minimum clock frequency is listed in PENDING.md
until it is measured.
