# esmaj3sa_1

Registered threshold gate, SA style: on the rising edge of CLK,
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
$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice. The columns esmaj3tspc_1, esmaj3pl_1
are the library's other cells with this function, on the same bench. The last column is
sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, extracted the same way and run on
the same bench (–: a pin it does not have). Where the inputs or the state change a figure,
the figure is the worst case over them, never a mean; the next section says how each figure
is measured. The run that made this sheet: `python -m estrel.build library` (`make
library`), whose commit, cores and date reports/characterization_cost.md gives (the sheet
and the report are written by the same run and committed together).

| Figure | Unit | esmaj3sa_1 | esmaj3tspc_1 | esmaj3pl_1 | maj3_1 + dfxtp_1 |
|---|---|---|---|---|---|
| Area | um2 | 55.05 | 30.03 | 80.08 | 30.03 |
| Size | um | 10.12 x 5.44 | 5.52 x 5.44 | 14.72 x 5.44 | 3.68 + 7.36 x 2.72 |
| Clock-to-Q, Q rise (10 ps CLK, 0.5 fF) | ps | 421.0 | 77.6 | 557.3 | 271.6 |
| Clock-to-Q, Q rise (10 ps CLK, 5 fF) | ps | 481.7 | 133.3 | 619.1 | 307.9 |
| Clock-to-Q, Q fall (10 ps CLK, 0.5 fF) | ps | 374.7 | 145.6 | 481.4 | 286.8 |
| Clock-to-Q, Q fall (10 ps CLK, 5 fF) | ps | 418.2 | 176.6 | 522.3 | 310.2 |
| Setup, A rise | ps | -12.1 | 122.7 | -269.5 | 211.8 |
| Setup, A fall | ps | -19.0 | 343.9 | -253.1 | 472.2 |
| Setup, B rise | ps | -12.1 | 122.5 | -268.6 | 209.9 |
| Setup, B fall | ps | -19.0 | 345.5 | -231.5 | 446.6 |
| Setup, C rise | ps | -12.5 | 112.3 | -282.7 | 212.2 |
| Setup, C fall | ps | -19.4 | 311.6 | -267.9 | 484.7 |
| Hold, A rise | ps | 53.1 | -79.9 | 449.4 | -171.6 |
| Hold, A fall | ps | 72.2 | -249.7 | 399.2 | -360.6 |
| Hold, B rise | ps | 53.1 | -87.1 | 442.3 | -168.0 |
| Hold, B fall | ps | 72.4 | -281.9 | 379.3 | -327.6 |
| Hold, C rise | ps | 53.5 | -75.3 | 452.6 | -168.8 |
| Hold, C fall | ps | 72.9 | -241.4 | 416.5 | -322.9 |
| CLK capacitance (worst state) | fF | 15.38 | 3.72 | 1.97 | 2.04 |
| A capacitance (worst state) | fF | 1.59 | 3.61 | 3.70 | 2.97 |
| B capacitance (worst state) | fF | 1.57 | 3.46 | 3.93 | 3.00 |
| C capacitance (worst state) | fF | 1.55 | 1.77 | 3.21 | 3.53 |
| Energy: clock period of the cycle | ns | 5.14 | 4.00 | 5.57 | 4.00 |
| Energy per cycle, Q toggling, worst input (load energy removed) | fJ | 88.3 | 35.9 | 182.0 | 95.4 |
| Energy per cycle, clock only, Q = 0 (worst input vector) | fJ | 68.3 | 20.2 | 157.0 | 41.4 |
| Energy per cycle, clock only, Q = 1 (worst input vector) | fJ | 67.2 | 0.0 | 157.5 | 41.4 |
| Energy per cycle, clock only, worst | fJ | 68.3 | 20.2 | 157.5 | 41.4 |
| Sense node that fell, end of evaluation (worst of tt 27 C, ss -40/125 C) | V | 0.000 | – | – | – |
| Other sense node, end of evaluation (worst) | V | 1.800 | – | – | – |
| Other sense node, deepest dip during evaluation (worst) | V | 1.195 | – | – | – |
| Tie margin, sum = T (input high level lowered) | mV | 311 | – | – | – |
| Tie margin, sum = T - 1 (input high level raised) | mV | > 600 | – | – | – |
| Tie margin, sum = T - 1, tie-breaker dropped | mV | -80 | – | – | – |
| Mismatch Monte Carlo tt_mm -40 C: wrong tie decisions | decisions | 0 of 240 | – | – | – |
| Mismatch Monte Carlo tt_mm 27 C: wrong tie decisions | decisions | 0 of 240 | – | – | – |
| Mismatch Monte Carlo tt_mm 125 C: wrong tie decisions | decisions | 0 of 240 | – | – | – |
| Mismatch Monte Carlo ss_mm -40 C: wrong tie decisions | decisions | 0 of 240 | – | – | – |
| Mismatch Monte Carlo ff_mm 125 C: wrong tie decisions | decisions | 0 of 240 | – | – | – |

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
| Energy, Q toggling | one input toggling before every rising edge, the others at one of the levels where it decides Q, so Q rises and falls on alternate edges: the mean of a Q-rise and a Q-fall cycle of the running toggle minus the load's C VDD^2 / 2; every input and every such assignment tried, the largest is the figure (esmaj3sa_1: A (B=1 C=0)) |
| Energy, clock only | every input vector held while the clock runs (Q and the inner nodes settled); the largest over the vectors with Q = 0, with Q = 1, and over all (esmaj3sa_1: 001, 110, 001, input bits in the order A, B, C) |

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
