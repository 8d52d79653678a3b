# esmaj3tspc_1

Registered threshold gate, TSPC style: on the rising edge of CLK,
Q <= (A + B + C >= 2). Pins A, B, C, CLK, Q; supplies VPWR, VGND,
bodies VPB, VNB. Double-height cell (5.44 um, two sky130_fd_sc_hd rows, VGND on both
outer rails, VPWR in the middle) on site `estrel_dbl`.

![layout](layout.png)

## Figures

Measured with ngspice on the Magic-extracted netlist (parasitic capacitance), models
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (section tt; ngspice .spiceinit: set
ngbehavior=hsa; set ng_nomodcheck), 27 C, 1.8 V, on the bench of
`estrel/signoff/characterize.py`; a row that names another corner used that section of the
same file. No figure comes from the kit's other model library,
$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice. The columns esmaj3pl_1, esmaj3sa_1 are
the library's other cells with this function, on the same bench. The last column is
sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, extracted the same way and run on
the same bench (–: a pin it does not have). Where the inputs or the state change a figure,
the figure is the worst case over them, never a mean; the next section says how each figure
is measured. The run that made this sheet: `python -m estrel.build library` (`make
library`), whose commit, cores and date reports/characterization_cost.md gives (the sheet
and the report are written by the same run and committed together).

| Figure | Unit | esmaj3tspc_1 | esmaj3pl_1 | esmaj3sa_1 | maj3_1 + dfxtp_1 |
|---|---|---|---|---|---|
| Area | um2 | 30.03 | 80.08 | 55.05 | 30.03 |
| Size | um | 5.52 x 5.44 | 14.72 x 5.44 | 10.12 x 5.44 | 3.68 + 7.36 x 2.72 |
| Clock-to-Q, Q rise (10 ps CLK, 0.5 fF) | ps | 77.6 | 557.3 | 421.0 | 271.6 |
| Clock-to-Q, Q rise (10 ps CLK, 5 fF) | ps | 133.3 | 619.1 | 481.7 | 307.9 |
| Clock-to-Q, Q fall (10 ps CLK, 0.5 fF) | ps | 145.6 | 481.4 | 374.7 | 286.8 |
| Clock-to-Q, Q fall (10 ps CLK, 5 fF) | ps | 176.6 | 522.3 | 418.2 | 310.2 |
| Setup, A rise | ps | 122.7 | -269.5 | -12.1 | 211.8 |
| Setup, A fall | ps | 343.9 | -253.1 | -19.0 | 472.2 |
| Setup, B rise | ps | 122.5 | -268.6 | -12.1 | 209.9 |
| Setup, B fall | ps | 345.5 | -231.5 | -19.0 | 446.6 |
| Setup, C rise | ps | 112.3 | -282.7 | -12.5 | 212.2 |
| Setup, C fall | ps | 311.6 | -267.9 | -19.4 | 484.7 |
| Hold, A rise | ps | -79.9 | 449.4 | 53.1 | -171.6 |
| Hold, A fall | ps | -249.7 | 399.2 | 72.2 | -360.6 |
| Hold, B rise | ps | -87.1 | 442.3 | 53.1 | -168.0 |
| Hold, B fall | ps | -281.9 | 379.3 | 72.4 | -327.6 |
| Hold, C rise | ps | -75.3 | 452.6 | 53.5 | -168.8 |
| Hold, C fall | ps | -241.4 | 416.5 | 72.9 | -322.9 |
| CLK capacitance (worst state) | fF | 3.72 | 1.97 | 15.38 | 2.04 |
| A capacitance (worst state) | fF | 3.61 | 3.70 | 1.59 | 2.97 |
| B capacitance (worst state) | fF | 3.46 | 3.93 | 1.57 | 3.00 |
| C capacitance (worst state) | fF | 1.77 | 3.21 | 1.55 | 3.53 |
| Energy: clock period of the cycle | ns | 4.00 | 5.57 | 5.14 | 4.00 |
| Energy per cycle, Q toggling, worst input (load energy removed) | fJ | 35.9 | 182.0 | 88.3 | 95.4 |
| Energy per cycle, clock only, Q = 0 (worst input vector) | fJ | 20.2 | 157.0 | 68.3 | 41.4 |
| Energy per cycle, clock only, Q = 1 (worst input vector) | fJ | 0.0 | 157.5 | 67.2 | 41.4 |
| Energy per cycle, clock only, worst | fJ | 20.2 | 157.5 | 68.3 | 41.4 |

![delay versus load](delay_vs_load.png)

## How each figure is measured

| Figure | How it is measured |
|---|---|
| Thresholds | delays from 50 % to 50 % of VDD, slews (transitions) 20 %-80 %; every source an ideal linear ramp, a 20-80 % slew s being a full ramp of s / 0.6 |
| Sensitizing levels | an input is driven with the others at levels where it alone decides Q (nearest the tie: A: B = 1, C = 0; B: A = 1, C = 0; C: A = 1, B = 0); clock-to-Q, setup, hold and the toggling energy at every such assignment, the worst reported |
| Clock-to-Q | CLK 50 % to Q 50 %, CLK slew and load as the row says, the slowest Q rise and Q fall over every input and each assignment where it decides Q, the data settled half a period before the edge; the delay plot and Liberty tables likewise |
| Setup, Hold | the data offset at which clock-to-Q is pushed out by 10 % (as the kit's Liberty) over its value with the data settled 2 ns before the CLK ramp begins, Q also still on the right side at the next rising CLK edge 5 ns later; setup = t(CLK) - t(D) for D changing to the value Q takes, hold = t(D) - t(CLK) for D changing away after the edge; rise / fall is D's edge; CLK and data slew 10 ps (the Liberty tables: CLK 10 ps, 500 ps, 1500 ps x data 10 ps, 50 ps, 1500 ps), 5 fF on Q; each run starts with a fast CLK pulse that sets Q, then 1 ns with nothing moving; in a hold run D sits at the captured value 1 ns before the CLK ramp and its own leaving ramp begin (longer makes a TSPC hold smaller: leakage-paced, about 1.8 ps per doubling at tt 27 C, so this is the safe side); the value passes at every assignment of the other inputs where the input decides Q, and fails 0.14 ps to the unsafe side at one |
| Capacitance | charge the pin's ideal source delivers from the start of its 100 ps ramp to 1 ns after its end (the charge has settled), divided by VDD, rise and fall; every state measured (a data pin with CLK low and high and the other inputs at every level; CLK with the inputs at every vector, Q clocked first), 5 fF on Q; the largest is the figure |
| Energy per cycle | supply energy from VPWR and VPB in one clock cycle, the window from 3/8 period before a rising CLK edge to 5/8 after it, at the clock period of the row above, CLK and data slew 100 ps, 5 fF on Q; data changes a quarter period before a rising edge |
| Energy, Q toggling | one input toggling before every rising edge, the others at one of the levels where it decides Q, so Q rises and falls on alternate edges: the mean of a Q-rise and a Q-fall cycle of the running toggle minus the load's C VDD^2 / 2; every input and every such assignment tried, the largest is the figure (esmaj3tspc_1: B (A=1 C=0)) |
| Energy, clock only | every input vector held while the clock runs (Q and the inner nodes settled); the largest over the vectors with Q = 0, with Q = 1, and over all (esmaj3tspc_1: 001, 110, 001, input bits in the order A, B, C) |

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
