# esmaj3pl_1

Registered threshold gate, PL style: on the rising edge of CLK,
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
$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice. The columns esmaj3tspc_1, esmaj3sa_1
are the library's other cells with this function, on the same bench. The last column is
sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, extracted the same way and run on
the same bench (–: a pin it does not have). Where the inputs or the state change a figure,
the figure is the worst case over them, never a mean; the next section says how each figure
is measured. The run that made this sheet: `python -m estrel.build library` (`make
library`), whose commit, cores and date reports/characterization_cost.md gives (the sheet
and the report are written by the same run and committed together).

| Figure | Unit | esmaj3pl_1 | esmaj3tspc_1 | esmaj3sa_1 | maj3_1 + dfxtp_1 |
|---|---|---|---|---|---|
| Area | um2 | 80.08 | 30.03 | 55.05 | 30.03 |
| Size | um | 14.72 x 5.44 | 5.52 x 5.44 | 10.12 x 5.44 | 3.68 + 7.36 x 2.72 |
| Clock-to-Q, Q rise (10 ps CLK, 0.5 fF) | ps | 557.3 | 77.6 | 421.0 | 271.6 |
| Clock-to-Q, Q rise (10 ps CLK, 5 fF) | ps | 619.1 | 133.3 | 481.7 | 307.9 |
| Clock-to-Q, Q fall (10 ps CLK, 0.5 fF) | ps | 481.4 | 145.6 | 374.7 | 286.8 |
| Clock-to-Q, Q fall (10 ps CLK, 5 fF) | ps | 522.3 | 176.6 | 418.2 | 310.2 |
| Setup, A rise | ps | -269.5 | 122.7 | -12.1 | 211.8 |
| Setup, A fall | ps | -253.1 | 343.9 | -19.0 | 472.2 |
| Setup, B rise | ps | -268.6 | 122.5 | -12.1 | 209.9 |
| Setup, B fall | ps | -231.5 | 345.5 | -19.0 | 446.6 |
| Setup, C rise | ps | -282.7 | 112.3 | -12.5 | 212.2 |
| Setup, C fall | ps | -267.9 | 311.6 | -19.4 | 484.7 |
| Hold, A rise | ps | 449.4 | -79.9 | 53.1 | -171.6 |
| Hold, A fall | ps | 399.2 | -249.7 | 72.2 | -360.6 |
| Hold, B rise | ps | 442.3 | -87.1 | 53.1 | -168.0 |
| Hold, B fall | ps | 379.3 | -281.9 | 72.4 | -327.6 |
| Hold, C rise | ps | 452.6 | -75.3 | 53.5 | -168.8 |
| Hold, C fall | ps | 416.5 | -241.4 | 72.9 | -322.9 |
| CLK capacitance (worst state) | fF | 1.97 | 3.72 | 15.38 | 2.04 |
| A capacitance (worst state) | fF | 3.70 | 3.61 | 1.59 | 2.97 |
| B capacitance (worst state) | fF | 3.93 | 3.46 | 1.57 | 3.00 |
| C capacitance (worst state) | fF | 3.21 | 1.77 | 1.55 | 3.53 |
| Energy: clock period of the cycle | ns | 5.57 | 4.00 | 5.14 | 4.00 |
| Energy per cycle, Q toggling, worst input (load energy removed) | fJ | 182.0 | 35.9 | 88.3 | 95.4 |
| Energy per cycle, clock only, Q = 0 (worst input vector) | fJ | 157.0 | 20.2 | 68.3 | 41.4 |
| Energy per cycle, clock only, Q = 1 (worst input vector) | fJ | 157.5 | 0.0 | 67.2 | 41.4 |
| Energy per cycle, clock only, worst | fJ | 157.5 | 20.2 | 68.3 | 41.4 |
| Pulse P, ss -40 C (narrowest) | ps | 313.1 | – | – | – |
| Latch write time, ss -40 C (slowest vector, 010) | ps | 229.4 | – | – | – |
| Pulse window margin, ss -40 C (pulse - write time) | ps | 83.6 | – | – | – |
| Pulse P, ss 125 C (narrowest) | ps | 310.6 | – | – | – |
| Latch write time, ss 125 C (slowest vector, 010) | ps | 250.9 | – | – | – |
| Pulse window margin, ss 125 C (pulse - write time) | ps | 59.7 | – | – | – |
| Pulse P, ff 125 C (widest) | ps | 220.1 | – | – | – |
| Hold budget, ff 125 C (fastest clock-to-Q, 0.5 fF: esmaj3tspc_1, Q rise) | ps | 64.0 | – | – | – |
| Hold margin, ff 125 C (budget - pulse) | ps | -156.1 | – | – | – |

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
| Energy, Q toggling | one input toggling before every rising edge, the others at one of the levels where it decides Q, so Q rises and falls on alternate edges: the mean of a Q-rise and a Q-fall cycle of the running toggle minus the load's C VDD^2 / 2; every input and every such assignment tried, the largest is the figure (esmaj3pl_1: B (A=0 C=1)) |
| Energy, clock only | every input vector held while the clock runs (Q and the inner nodes settled); the largest over the vectors with Q = 0, with Q = 1, and over all (esmaj3pl_1: 010, 101, 101, input bits in the order A, B, C) |

## Pulse window

The latch is transparent while P is high. P must be wide enough to write the latch where it
is slowest (the ss corner, cold and hot: the delay chain and the latch do not slow alike with
temperature) and narrow enough that new data launched on the same CLK edge by the fastest
register that may drive this cell cannot race through it (ff 125 C). On the extracted
netlist, 1.8 V, 10 ps CLK, 0.5 fF on Q:

| corner | pulse P at 50 % VDD | latch write time (slowest vector) | hold budget | margin |
|---|---|---|---|---|
| ss -40 C | 313.1 ps (narrowest edge) | 229.4 ps (010) | | pulse - write = 83.6 ps |
| ss 125 C | 310.6 ps (narrowest edge) | 250.9 ps (010) | | pulse - write = 59.7 ps |
| ff 125 C | 220.1 ps (widest edge) | | 64.0 ps (esmaj3tspc_1, Q rise) | budget - pulse = -156.1 ps |

A margin is negative: the window is not met, and PENDING.md lists it.

* Pulse: set by the delay chain after the clock buffer, three inverters of gate length
  0.30 um (`Sizes` in estrel/circuits/esmaj3pl.py).
* Write time: the NAND that makes PB is taken out of the extracted netlist and PB is driven
  by an ideal source, so P comes from the cell's own driver with its real edges and load.
  For every input vector the latch first holds the opposite result, then PB pulses low once;
  the shortest pulse that leaves Q right (9 bisection steps) is the vector's write
  time, P measured at 50 %; the slowest vector is the figure.
* Hold budget: clock-to-Q of the kit's dfxtp_1 (through the kit pair) and of every library
  cell, this one included, each on the characterization bench at ff 125 C through every
  input at each of its sensitizing assignments; the fastest edge of them all.
* CI (stage 1) proves the write side on the cell rebuilt from source, holds the window to
  PENDING.md, and shows that two damaged copies fail: the delay chain cut to one stage
  (pulse below the write time at ss -40 C) and the chain lengthened by 4 inverters
  (pulse wider at ff 125 C, past the budget).

## Device choice

Every data-path pull-up is pfet_01v8_hvt and every pull-down nfet_01v8 (W 0.42 um, inside
areaid.standardc). The spec allows standard-Vt pfet_01v8 on the clock path, and this cell
uses it there only: the clock buffer's two pull-ups, the NAND's two pull-ups (gates CK and
CLKDB), the P driver's pull-up and the two precharge pfets (gate P). They set how early P rises after CLK (clock-to-Q) and
how fast PB returns high, which ends the pulse; with hvt devices there the pulse grew wider
at ff 125 C, against the hold budget. The delay chain is hvt with long channels: such
devices slow down with temperature as the latch's nfet writes do (a chain of short hvt
devices sped up at 125 C, where the write slows, and the pulse fell short at ss 125 C).

## Circuit

A local pulse generator: CLK is buffered by two inverters (CK: a sharp edge whatever CLK's
slew; without them a 0.2 ns CLK slew swallowed the pulse), CK through three long-channel
inverters (their gate length is in "Pulse window") gives CLKDB, PB = !(CK & CLKDB) is low
for about the chain's delay after each rising CLK edge, P = !PB is the pulse. The majority
function is the latch's input stage: two clocked nfet mirror-majority networks on a shared
foot switched by P pull SETB low when A + B + C >= 2 and RSTB low otherwise (the second
network sees the inputs inverted, as !maj(A, B, C) = maj(!A, !B, !C)); between pulses both
are held high by precharge pfets. SETB and RSTB set and reset a NAND latch (M, MB), which
keeps the state between pulses, and Q = !MB is the output driver. Every write goes through
nfets; a clocked CMOS mirror majority writing the storage node directly was tried first and
needed a pulse of about 300 ps at ss -40 C to write through its three series pfets.

Liberty times the cell as edge-triggered (setup_rising, hold_rising, rising_edge) on CLK,
as a flip-flop of the same function would be. Its hold time is positive: the latch listens
until P falls, which is P's delay after CLK (clock buffer, NAND, driver) plus the pulse
width, so a register driving it must not change its output before then (in the block the
kit flip-flops' clock-to-Q covers it; the hold slack at the pl instances is reported). Its setup time can be negative: data arriving just after the CLK edge,
while P is still high, is still written (its clock-to-Q is then pushed out, which is how
setup is defined).
