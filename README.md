# Estrel: clocked threshold standard cells for SKY130

Registered threshold gates (on the rising clock, Q <= sum w_i x_i >= T) drawn on a
double-height sky130_fd_sc_hd-compatible template, signed off the way a library user needs:
DRC and LVS clean, simulated after extraction, abutting, placed and routed in a block. The
whole specification is `../shared/SPEC.md`; what is not met yet is listed in `PENDING.md`.

Built so far, each through every step, all three Q <= (A + B + C >= 2):

* **esmaj3tspc_1**: static majority gate + TSPC flip-flop, 30.0 um2
  ([datasheet](cells/esmaj3tspc_1/datasheet.md));
* **esmaj3pl_1**: pulsed latch: a local pulse generator (three-inverter chain, NAND, P
  driver) and a NAND set/reset latch written through two clocked nfet majority networks
  (the majority merged into the latch input), 80.1 um2
  ([datasheet](cells/esmaj3pl_1/datasheet.md): the pulse window at ss -40 C and ff 125 C);
* **esmaj3sa_1**: differential sense-amplifier threshold flip-flop (input and reference
  banks by width, a half-unit tie-breaker, cross-coupled sense amplifier, SR latch), 55.1 um2
  ([datasheet](cells/esmaj3sa_1/datasheet.md): tie margin, sense-node swing, mismatch Monte
  Carlo).

Each datasheet sets beside the cell the library's other cells with its function and
sky130_fd_sc_hd__maj3_1 driving sky130_fd_sc_hd__dfxtp_1, all measured on the same bench.

## The two commands

On a fresh machine of this kind (SKY130 kit in `$PDK_ROOT`, OpenROAD-flow-scripts in
`$FLOW_HOME`, Magic, netgen, KLayout, ngspice, OpenROAD/OpenSTA, Yosys and Icarus on PATH):

```sh
make          # install the Python tools into .venv, build the library and the block
make test     # every check, in CI's stages (what .ci/run calls)
```

`make` installs PDKMaster, c4m-pdk-sky130, c4m-flexcell, gdstk, klayout, liberty-parser,
matplotlib and pytest into `.venv` (pinned in `pyproject.toml`), then

1. `make library`: for each cell, generator -> `build/gds/<cell>.gds` -> CDL (from the
   circuit, not the layout), LEF, layout picture -> Magic extraction with parasitic
   capacitance -> ngspice characterization at tt 27 C 1.8 V (models below; setup and hold in 3 x 3 tables,
   each value searched and then checked by its bracket, below) -> Liberty, Verilog (specify
   numbers read from that Liberty) -> the style's own figures (for sa cells: sense-node
   swing, tie margins with and without the tie-breaker, mismatch Monte Carlo) -> once every
   cell is characterized, the datasheets and the cost report
   (`reports/characterization_cost.md`). Everything is staged under `build/staging/` and
   copied into `cells/<cell>/` and `lib/` only when every view of every cell was made, so
   a bad input (corrupt GDS, missing tool, a weight vector that is no threshold function)
   stops with an error and leaves the committed views as they were. `--cell NAME` builds one
   cell and the cells of its function (its datasheet needs them) and leaves `lib/` alone.
2. `make block`: the voting pipeline placed and routed by OpenROAD, merged GDS, Magic and
   KLayout DRC, netgen LVS, OpenSTA (`block/README.md`). Fails unless the block is clean;
   then writes `reports/block.md`, every figure of the block, naming its run.

**Models.** Every ngspice run of the project (characterization, the checks of CI, the
independent bench, the reports in `reports/`) loads one model library:
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (the s8 and continuous models,
section `tt`, `ss` or `ff`), with `set ngbehavior=hsa` and `set ng_nomodcheck` in the
run's `.spiceinit` (the file is written for HSPICE; `estrel/kit.py`: `SPICE_LIB`,
`NGSPICE_SETTINGS`). The kit's other library, `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`,
is an older set that gives other figures; no Estrel figure comes from it. Each Liberty
header, datasheet and the cost report names the file, its section and the settings
(`tests/test_models_named.py`, stage 1, checks each committed one and that the decks load
that file with those settings). `reports/search_ablation.md`, `step_perturbation.md` and
`cost_five_input.md` were made at commit 125bd930, before their writers named the models;
`estrel/kit.py` at that commit loads the same file with the same settings.

The cells and the kit reference pair are characterized side by side, one worker per core.
`make library` took 2472 s on 4 cores (the tree of commit 2d3e6d5 with the layout of
66a7506, with other jobs sharing the cores; `reports/characterization_cost.md`: 4444 CPU-s
of characterization and check over the four DUTs, the pl cell alone 2358 CPU-s and 2356 s
of wall time in one worker; at commit 4496ee6 on 8 cores it took 1790 s and 3110 CPU-s); `make block` 21 s
and 19 CPU-s on 1 core (`/usr/bin/time`, the tree of commit 846dc68). `make test` on 2 cores
(`taskset -c 0,1`, fresh clone, `../shared` beside it, empty HOME, nothing else running)
passed in 1880 s at commit 570d40f (`/usr/bin/time` around `.ci/run`: 1900 s with the
install, 3595 CPU-s): stage 1 630 s, the block 27 s, stage 3 1217 s (about 600 s of it
waiting for its background rebuild, which measures every figure again and checks every
committed setup/hold value by its bracket, 1250 s from the run's start, niced under stages 1
and 2; then its tests, of which the independent bench's fixture, with the setup/hold claims
tried at the slowest CLK slew too, 478 s), stage 4 6 s. At commit d0ca67b, with the timed
stimuli, the block report and the wording check (issues 24 to 26), it passed in 2601 s
on the same 2 cores, other jobs on the machine's other cores (`/usr/bin/time`: 2625 s with
the install, 4946 CPU-s): stage 1 787 s, the block 37 s, stage 3 1771 s (the background
rebuild ended 1640 s after the start), stage 4 4 s. At
commit 0255608 it took 2024 s (stage 1 698 s: the pl cell's independent bench ran each
driver's clock-to-Q runs in decks of their own, 232 s); at 5f0d6aa, before the checks of
issue 15 and the slow-clock trials, 1247 s; before the 3 x 3 tables, 3373 s.

### Where the figures come from

Each figure in this README names the run that made it where it is quoted; where a
paragraph or table names none, it comes from one of these:

* cell areas and every datasheet figure: the datasheets, made by `make library`, whose run
  (commit, cores, date) `reports/characterization_cost.md` names (the same run writes both);
* the flexcell trial (section "Where flexcell draws"): a script run outside CI with flexcell
  0.4.7 while commit b7fe9ee (2026-12-16) was made; the script was not kept and its cores
  were not recorded;
* the independent bench's table ("the benches agree within", "what it must catch"):
  printed by `tests/test_independent_bench.py` when the bench landed (commit 00d0d27,
  2026-12-17, 2 cores); every CI run prints the same comparisons again, and the
  tolerances themselves are tried in every run;
* the tspc hold drift with the hold settle time (-248.9 ... -254.3 ps) and the sa setup 345
  ps off with a 0.3 ns quiet time: runs of the characterizer outside CI with those settings
  changed, while commit b3cd55c was made (8 cores); the scripts of those runs were not kept;
* the tspc clock-to-Q 10 ps slower at the 1.5 ns CLK slew with a 20 ps fall of the
  Q-setting pulse: `tests/test_independent_bench.py` while commit c588333 was made (8 cores).
* the setup/hold values at the independent bench's table points, the planted data-ramp
  copies' values (663.34, 1022.69 and 817.04 ps) and the esmaj3pl_1 hold finding:
  `tests/test_independent_bench.py` on commit 957397d (2 cores, `taskset -c 5,6`), the
  finding's characterizer runs as that paragraph says.

## Layout of the repository

| folder | layer of the flow |
|---|---|
| `estrel/tech/` | technology (PDKMaster c4m sky130 rules, flexcell canvas) and the double-height template |
| `estrel/circuits/` | circuits: transistor tables -> PDKMaster circuits -> CDL; `sa.py` builds any threshold function's sense-amplifier table from its weights and threshold |
| `estrel/layout/` | layout generators: one pure function per cell returning a gdstk cell; `gds.py` writes a cell's GDS |
| `estrel/views/` | views: LEF, Liberty (writer and reader), Verilog, datasheet, picture |
| `estrel/signoff/` | sign-off: DRC, extraction (with probe labels for inner nets), LVS, the interface check (`interface.py`: the CDL's port order is the Verilog's, and the cell between taps matches a wrapper that calls its CDL by position), tap/abutment harnesses, the row stack (`row_stack.py`: two cells in neighbouring estrel_dbl rows, the VGND edge check), simulation, characterization (sensitization from the cell's weights and threshold), kit-twin XOR, netlist cards read and edited (`netcards.py`); `sense_amp.py`: the sa style's swing, tie-margin (the cell with and without its tie-breaker) and Monte Carlo checks |
| `estrel/block/`, `block/` | the block: sign-off constraints (`constraints.py`, SPEC.md's table in one place), netlist readers, flow driver, OpenSTA run and its judgement (`sta.py`), OpenROAD/Magic/OpenSTA scripts, its Verilog |
| `estrel/signoff/constraint.py` | setup and hold: the runs, the search, the bracket check of a committed value |
| `estrel/signoff/pulsed_latch.py` | the pl style's pulse window: pulse width, latch write time, hold budget, the proof (its damaged chains are in `tests/damage.py`) |
| `estrel/views/cost.py` | the cost report: transients and CPU-s by figure, per DUT and corner-temperature |
| `estrel/cells.py` | the library table: each cell's circuit, generator, threshold function (weights, threshold, the sensitizing levels of each input), probes |
| `cells/<cell>/` | committed per-cell views: `.cdl`, `.lef`, `.v`, `__estrel_tt_027C_1v80.lib`, `datasheet.md`, pictures |
| `lib/` | committed library views: `estrel.lef` (SITE + MACROs), `estrel_tt_027C_1v80.lib`, `estrel.v` |
| `reports/` | reports: `characterization_cost.md` (the last whole-library build); `search_ablation.md`, `cost_five_input.md`, `step_perturbation.md`, `corner_holds.md` (measurements of `tests/cost/`); `block.md`, the block's figures from the last clean `make block` (stage 2 makes it again and compares) |
| `tests/` | the checks; `tests/test_layers.py` holds the layers of `estrel/` (base < tech < circuits < layout < cells < sign-off / views < build / block < ci: no import climbs a layer, none makes a circle); `tests/cases/` the project's own inputs (vectors); `tests/fixtures/` cases from outside the project, as they came (`c-model-edge/`, `c-late-edge/`, `c-row-stack/`, from ../shared/cases); `tests/planted/` planted faults (patches, each a deliberate test bug, applied to copies); `tests/independent/` the independent bench (a second measurement path for every Liberty entry and datasheet figure); `tests/damage.py` the damaged copies CI must catch; `tests/cost/` measurements quoted here, run outside CI by `python tests/cost/<script>.py` (each writes a report in `reports/` that names its run) |

Build products (GDS, extraction, waveforms, DEF/ODB/SPEF, routed GDS) stay in `build/` and are
never committed.

## Template

Double height, 5.44 um: two sky130_fd_sc_hd rows, the upper mirrored. VGND met1 rails (0.48 um)
on both outer edges, VPWR in the middle, nwell across the middle, areaid.standardc and
prBoundary over the cell. Under both VGND rails a li1 strip (0.17 um, the rail's centre line
+-0.085) runs over the whole width with an mcon on every site's rail-contact point (x = 0.23 +
0.46 k), as in the kit's hd cells; every VGND source's li1 only reaches down into it
(`draw.vgnd_rails_li`, drawn by `draw_frame` for every cell). The VGND rails are the cell's
outer edges, shared with the cell in the next estrel_dbl row, which the placer may put any
number of sites to either side and flipped; so that it always meets what the aligned cell
meets, no cell draws anything else within half a spacing of those edges (below, "Cells in
neighbouring double rows"). Its SITE `estrel_dbl` is 0.46 x 5.44 um (written in the LEF). Signal
pins are li1 shapes covering hd track crossings (x pitch 0.46 offset 0.23, y pitch 0.34 offset
0.17). Taps are the kit's sky130_fd_sc_hd__tapvpwrvgnd_1, placed as cells (in the DRC
harnesses and by OpenROAD's `tapcell`), never copied. Devices: nfet_01v8 (0.42 um) and
pfet_01v8_hvt (0.64 um); the datasheet of each cell says why it uses or avoids pfet_01v8 on the
clock path.

## Cells in neighbouring double rows

OpenROAD's `initialize_floorplan -site unithd -additional_sites estrel_dbl` makes estrel_dbl
rows of alternating orientation (N, FS), so two neighbouring double rows share a VGND rail,
and the LEF's `SYMMETRY X Y` lets the placer put either cell at any site and flipped
left-right. Until issue 29 esmaj3tspc_1 and esmaj3pl_1 had, at their VGND edges, li1 only
under the rail mcons of their sources (reaching 0.085 um past the edge, as the mcon's li1
landing); two such cells one above the other met in li.3 / li.c2 unless they lined up
exactly. The abutment arrays put a cell only against its exact mirror image, so they could
not see it: the case `c-row-stack` (48 lines) failed on 14 of them in both tools. Now every
cell has the frame's li1 strip under both VGND rails (above), and stage 1 checks placements
of this kind in two ways (`tests/test_row_stack.py`, `estrel/signoff/row_stack.py`):

* **The VGND edge check** (klayout.db, on the cells' shapes): for each cell, each VGND edge
  and each drawn layer, the shapes within half of that layer's largest spacing rule of the
  edge, on both sides of it, lie within the cell's width, repeat from site to site, are
  their own mirror image left-right, and equal the template frame's (`draw_frame` of one
  site). The half-spacings (`row_stack.edge_spacings`, from `rules()` and PDKMaster; npc.2
  stated, c4m has no npc): li1 0.085, mcon 0.095, met1 0.14 (m1.3b), poly 0.105, diff 0.17
  (diff/tap.9), licon 0.095 (licon.14), nsdm, psdm, hvtp 0.19, npc 0.135, nwell 0.635. So
  a neighbour shifted by whole sites or flipped meets, in every layer's band, what the
  aligned neighbour meets, and two shapes outside the bands on either side of the edge lie
  at least the sum of their two half-spacings apart, which is no less than any rule
  between the two layers. A layer the check has no rule for fails it.
* **Both tools** (Magic drc(full) and the kit's KLayout deck, feol, beol and offgrid) on
  every line of `c-row-stack` (`tests/fixtures/c-row-stack/`, checked byte for byte against
  ../shared/cases) laid out as its README says (kit taps at site 0 and right after the
  rightmost cell edge in each of the four hd rows, `fill_1` in every other empty site), and
  on placements made from the cell table: every ordered pair of cells, both row orders,
  every orientation of each cell, at the shifts where what the edge check leaves open can
  differ, the cells' ends against each other (`row_stack.edge_shifts`: left ends aligned
  and one site apart either way, right ends likewise, each cell ending where the other
  begins). The pattern's layers at the edge (li1, mcon, met1, nsdm) have no rule reaching a
  whole site (nsdm's 0.38 um is the largest; `row_stack.end_reach`, 0 sites), so ends one
  site apart stand for all farther offsets. 504 generated lines and the 48 of the case go
  into one GDS, a slot each, 20 um apart (beyond every spacing rule and the taps' 15 um
  latch-up reach); each marker is given to the slot that holds it (KLayout's deep mode
  reports an error inside a cell once, in the cell: it is placed at every instance of the
  cell), and every line must be clean; a marker in no slot or without a place fails.

Tried: the layout as it was before (`tests/planted/vgnd_strip_removed.patch`, applied to a
copy of `estrel/`) fails the edge check for esmaj3tspc_1 and esmaj3pl_1 only and fails
exactly the 14 lines of the case the issue names (s02, s03, s05, s06, s19 to s23, s26,
s27, s29 to s31), the other 34 passing; esmaj3tspc_1 with one li1 gap under li.3 fails the
two lines that place it and no other; a shape one grid step inside a layer's band, on
either side of the edge, fails the edge check for that cell, edge and layer alone, and at
the band's end passes. Each of the 48 lines alone, Magic's `drc list count total` and
KLayout's items (a script run outside CI and not kept, three lines at a time on cores 2
to 4, the tree of commit 27102ed: "before" the cells written by a copy of `estrel/` with
the planted patch applied, as the test makes them, "after" the cells as committed): before, s02 4 / 2, s03 2 / 1,
s05 2 / 1, s06 4 / 3, s19 12 / 8, s20 4 / 2, s21 2 / 1, s22 4 / 3, s23 7 / 5, s26 4 / 2,
s27 6 / 3, s29 2 / 1, s30 8 / 5, s31 3 / 2 (li.3, some li.c2), every other line 0 / 0;
after, 0 / 0 on every line.

Cost (`taskset -c 2,3 /usr/bin/time .venv/bin/python -m pytest tests/test_row_stack.py`,
the tree of commit 27102ed, other jobs on other cores): 90 s and 90 CPU-s, of which the
cells' rebuild (the session fixture test_central_cells shares) 11 s, the 552-line stack in
both tools 65 s, the layout before the fix on the case 9 s.

## Where flexcell draws and where gdstk draws

PDKMaster, c4m-pdk-sky130 and c4m-flexcell are the technology and the template:

* **PDKMaster / c4m-pdk-sky130** give every rule value the generators use
  (`estrel/tech/technology.py: rules()`; where Magic's sky130A deck is stricter than the c4m
  tech the stricter value is taken, each with its rule name), and the circuits: each cell's
  transistor table is built into a PDKMaster circuit (device names and minimum W checked by
  PDKMaster) and exported as CDL by PDKMaster's SPICE exporter
  (`estrel/circuits/netlist.py`).
* **c4m-flexcell** gives the row: `StdCellCanvas` with nfet_01v8_sc / pfet_01v8_hvt, 2.72 um
  row, 0.46 um grid, 0.48 um met1 rails, nwell edge 1.305 um. The template is that canvas
  stacked twice, mirrored; `template.check_canvas_matches()` fails the build if the two drift
  apart.
* **gdstk draws every shape** (`estrel/layout/draw.py`, `estrel/tech/template.py`,
  `estrel/layout/<cell>.py`): diffusion, poly, contacts, li1, mcon, met1, wells, implants,
  npc, markers and pins, on the kit's GDS layer numbers.

Why gdstk and not flexcell for the shapes, measured on this machine with flexcell 0.4.7's own
`StdCellFactory` on our canvas (exported with `pdkmaster.io.klayout.export2db` and the c4m GDS
layer map, checked between kit taps with our DRC wrappers):

* it refuses every minimum-width device: all `_x0` cells, buffers, and/or, mux, xor, latch and
  both flip-flops stop with "Not enough height for fitting one row" or an assertion; the 23 cells
  it does make use W 0.76 / 1.03 um devices;
* none of them is DRC clean: inv_x1 has 48 Magic drc(full) and 39 KLayout errors, nand2_x1
  57/44, nor2_x1 59/45 (licon.7, li.3, licon.5a, diff/tap.3, poly.7, licon.9 ...). Its taps
  are merged into the device diffusion and crossed by the gate poly, contacts overlap and the
  implants overlap; even its fill cell fails beside the kit tap (li1 rails, nwell overhang);
* its GDS export writes diff and tap both as 65/20, has no npc, no met1 rails (the rails are
  li1), no prBoundary, and areaid.standardc only over the nfet gates;
* an `ActiveColumnsCell` subclass written for the trial (the custom-cell route) is refused at minimum W the same
  way and at its default W comes out identical to inv_x1, errors included.

So flexcell serves as the canvas and PDKMaster as the rules and circuits, and gdstk draws every
shape, wires the two rows with met1 and places the pins. `estrel.layout.draw.draw_strip`
lays a diffusion strip out from a list of contacts and gates at the rule minima (the sa
cell's banks and switches are one strip, its sense amplifier two), and a `RowPen` with
`mirror_x` draws the sa cell's right half with the left half's code.

## Setup and hold: the tables, the search, the check, the cost

Every cell's Liberty has setup and hold tables of 3 x 3 points as the kit's
sky130_fd_sc_hd__dfxtp_1: CLK slew (index_1) 0.01, 0.5, 1.5 ns as the kit's, data slew
(index_2) 0.01, 0.05, 1.5 ns (the kit's 0.5 ns point moved to 0.05 ns, where a kit flop's Q,
the data of a library cell, arrives: the earlier 2 x 2 tables' 0.01 and 0.5 ns left
OpenSTA 10 ps short of the tspc setup at 52 ps, as the independent bench found in issue 7's
work), for every input, D rising and falling, each value the worst
over every sensitizing assignment of the other inputs (`estrel/signoff/constraint.py`).

* **The pass mark** (unchanged): Q captured within 110 % of its clock-to-Q with the data
  settled 2 ns before the CLK ramp begins, and Q still right at the next rising CLK edge one
  period of at least 5 ns later (CLK falling half-way).
* **A value** is its boundary to within 0.14 ps, on the safe side: at v every assignment
  passes; 0.14 ps to the unsafe side one fails (the search's bracket is 0.04 ps wide and v its
  passing end plus a 0.1 ps guard, so that the check at v holds on another host's floating
  point: the transient step moved 0.05 % either way, another path through ngspice's step
  control, moved esmaj3tspc_1's searched values by up to 0.03 ps, and the project's CI host
  ran through a deck at which this machine's ngspice stopped: the check of esmaj3tspc_1's
  values as then committed, run outside CI at both steps at commit 79ea043, one core each,
  572 and 569 CPU-s (every figure measured again with it), by a script that was the
  forerunner of `tests/cost/step_perturbation.py`).
  The search also confirms the
  check's failure 0.5 ps below v, and searches again below where nothing fails there: on the
  self-test's behavioural five-input DUT the clock-to-Q jitters by 0.5 ps from one offset to
  the next, and a failure the runs below it did not repeat had left a value 0.5 ps
  pessimistic (the build's own bracket check stopped that build).
* **A committed value is checked by its bracket, not by a new search**: at v every assignment
  passes, 0.5 ps to the unsafe side one fails. CI does this for every committed value of every
  cell (108 per cell) in its rebuild of the library (`--check-committed`), and measures every
  other figure again and compares it as before. A value moved 0.3 ps to the safe side still
  passes the check and one moved 0.6 ps to the unsafe side fails it (tried on the committed
  values of pin A at the first and the slowest table point of every central cell, setup and
  hold, rise and fall), so the check pins a value to 0.5 ps.
* **The runs.** Each starts with a CLK pulse that sets Q, rising fast and falling at the
  tabled CLK slew as a running clock would (with a 20 ps fall the tspc cell's clock-to-Q at
  the 1.5 ns CLK slew came out 10 ps slower than on the independent bench), then 1 ns with
  nothing moving (the sa cell's precharge; at 0.3 ns its setup came out 345 ps off), then the data and the
  edge under test, placed as early as they can be, so a run's length follows its offset.
  In a hold run D sits at the captured value for 1 ns before the CLK ramp and its own
  leaving ramp begin: the tspc hold with D falling keeps moving with that time (-248.9,
  -250.9, -252.7, -254.3 ps at 1, 2, 4, 8 ns, a leakage-paced dynamic node), so 1 ns is on
  the safe side and the datasheet says so. A short form of a run ends twice the allowed
  clock-to-Q after the edge, the long form (the pass mark) one period after it; both stop at
  the first sure sign of failure (ngspice `stop when`, armed by a step source: a `time >`
  condition is dropped when it lies before the previous run's end). Maximum step 2 ps.
* **The search**, per value: a boundary search in the short form from a guess (the
  neighbouring table points; from the second pin on, the first pin's table shape), stepping
  out until a pass and a fail bracket it, then regula falsi on 1 / (d - d0) (about linear in
  the offset where the push-out sets the boundary) with bisection where it is not, to 0.04
  ps; the value confirmed in the long form at every assignment; an assignment that fails
  there searched from the value upwards and tried first at the next point; where the long
  form fails and the short one passes (a late flip: the tspc hold with D falling, Q falling
  back up to 2.2 ns after the edge) the arc is searched in the long form. `make library`
  then checks every value it found by its bracket, as CI will, in the same session.

What each economy saves (`reports/search_ablation.md`: `python tests/cost/search_ablation.py`
at commit 125bd93, the six plans side by side on 4 cores while two test runs shared the
machine): every setup/hold value of esmaj3tspc_1 at tt 27 C, once per plan.

| plan | transients | CPU-s | wall (s) | x the characterizer's CPU-s | largest difference of a value |
|---|---|---|---|---|---|
| every economy (the characterizer) | 1329 | 319 | 330 | 1.00 | – |
| without warm starts (cold bracket at every point) | 2564 | 610 | 622 | 1.92 | 0.03 ps |
| without the worst assignment first | 1852 | 450 | 462 | 1.41 | 0.02 ps |
| without short windows (long runs only) | 1289 | 415 | 426 | 1.30 | 0.03 ps |
| without regula falsi (bisection only) | 1540 | 354 | 356 | 1.11 | 0.03 ps |
| plain bisection (long runs, cold bracket, no economy) | 3145 | 1056 | 1057 | 3.31 | 0.03 ps |

Warm starts save the most (half the runs); short windows save CPU-s, not transients (fewer
but longer runs without them); regula falsi helps only where the push-out sets the boundary
(not at a late flip or a Q that crosses back). The search and a plain bisection agree to
0.03 ps on every value (and in CI on four points of esmaj3tspc_1 within 0.5 ps).

The cost per cell at tt 27 C (`reports/characterization_cost.md`, written by `python -m
estrel.build library` at commit 4496ee6 on 8 cores while six test runs and two other
simulation jobs shared them, every cell and the kit pair side by side; the build took 1790
s; "wall" is each DUT's session, characterization and check together):

| DUT | setup/hold values | characterization: transients | CPU-s | its bracket check: transients | CPU-s | wall (s) |
|---|---|---|---|---|---|---|
| esmaj3tspc_1 | 108 | 1430 | 361 | 500 | 156 | 521 |
| esmaj3pl_1 | 108 | 1889 | 1272 | 490 | 429 | 1706 |
| esmaj3sa_1 | 108 | 1199 | 561 | 363 | 207 | 771 |
| kit pair (datasheet point only) | 12 | 339 | 100 | 59 | 24 | 124 |
| five-input self-test DUT (`reports/cost_five_input.md`, commit 125bd93, 1 core) | 180 | 2786 | 814 | 1443 | 508 | 1323 |

Setup and hold (with their reference runs) are about 90 % of a characterization. Against
the goal this search was built to, at most 400 CPU-s to characterize a 3-input cell and
150 CPU-s to check it: esmaj3tspc_1 361 / 156 in this loaded run (334 / 135 at commit
8aaf312 on 5 cores with two other jobs; 250 / 123 at commit 1473246 on a quieter machine,
whose search lacked the confirmation run 0.5 ps below each value); esmaj3sa_1 561 / 207
(500 / 181; 387 / 154) and esmaj3pl_1 1272 / 429 (1039 / 315; 866 / 287) do not meet it.
Transients, which do not depend on the load, moved by 0.3 to 1.3 % between the last two builds;
CPU-s moved by 8 to 36 %. The pl cell's runs cost about 2.5 times the tspc's (its
clock-to-Q of 520-830 ps makes every window longer) and its two assignments per pin trade
places as the worst from one table point to the next, so both are searched there. The
five-input DUT has six assignments per pin where a three-input majority has two: 180
values, each confirmed at six assignments.

In CI's check of the committed views (`--check-committed`, on CI's two cores, niced under
stages 1 and 2; `build/ci-regeneration/staged/reports/` of the run, printed by stage 3)
a cell costs, every figure measured again and its 108 values checked by their bracket:
esmaj3tspc_1 224, esmaj3sa_1 288, esmaj3pl_1 529 CPU-s; the kit pair, searched (no committed
Liberty of ours), 146 CPU-s (the clean-clone run at commit 0255608; at 5f0d6aa 138, 210, 374
and 102: the runs at the 0.5 and 1.5 ns CLK slews are longer since the Q-setting pulse
falls at the tabled slew).

Two builds of the same views (commits 1473246 and 8aaf312, whose searches differ by the
confirmation run) gave 26 of the 324 setup/hold values 0.01 to 0.03 ps apart: a run's
outcome near a boundary depends a little on what its session ran before it. The project's
CI host takes another path through ngspice's step control than this machine (it ran through
a deck at which this machine's ngspice stopped), so the guard is 0.1 ps, and
`tests/cost/step_perturbation.py` checks every committed value by its bracket with the
largest step moved 0.05 % down and up: all 324 held at both steps
(`reports/step_perturbation.md`, commit 125bd93 on 6 cores, one process per cell and step:
144 to 355 CPU-s and about as many seconds each, 1383 CPU-s in all).

## CI

`.ci/run` runs `make test` (`estrel/ci.py`). It prints `PENDING.md` (every cell, corner,
proof, view, fault and report of SPEC.md not yet built or met, each row with the check in
`estrel/pending.py` that measures it; `python -m estrel.pending` prints every check, met or
not), stops with `nokit` if the
kit or the flow is missing, then runs four stages, stopping at the first that fails:

1. **central cells** (`tests/test_kit.py`, `test_layers.py`, `test_wording.py`,
   `test_models_named.py`, `test_pending.py`,
   `test_bad_inputs.py`, `test_gate_inputs.py`, `test_vectors.py`,
   `test_edge_stimulus.py`, `test_extremes.py`,
   `test_signoff_tools.py`, `test_central_cells.py`, `test_row_stack.py`,
   `test_pulsed_latch.py`, `test_pl_independent.py`): no tracked file says that a person did what a program or
   this team did (`tests/test_wording.py`: its list of such phrases, each tried, and the
   wording that replaced them, which must pass); every Liberty header, datasheet and the
   cost report names the model library, its section and the ngspice settings, as the decks
   load them (`tests/test_models_named.py`; "Models" above); every gate given its input removed, emptied, cut short or
   garbled must fail, and where a check spans several corners, pins, layers or terms, one
   item failing while the rest pass must fail it (`tests/test_gate_inputs.py`; its
   docstring lists each gate and its cases); every worst, least and greatest value that is
   judged, reported or written to Liberty tried on unequal inputs in both orders
   (`tests/test_extremes.py`; its docstring lists each reduction and its test); every cell rebuilt
   from source; Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) at 0 errors
   on the cell between taps and on abutment arrays that put every edge against its mirror
   image (3 x 2, or for cells wider than the taps' 15 um reach allow, two 2 x 2 arrays
   starting plain and mirrored) and between two hd rows tiled with kit taps (every rail
   mcon on the kit's site grid, where hd cells above and below have theirs; an mcon moved
   off it by one grid step is caught); and two library cells in neighbouring estrel_dbl
   rows, shifted and flipped, which the arrays (a cell against its exact mirror image)
   cannot show (`tests/test_row_stack.py`, section "Cells in neighbouring double rows"):
   the VGND edge check on every cell, then both tools on every line of the case
   c-row-stack and on 504 placements from the cell table, one GDS, each line judged on
   its own; netgen LVS of the Magic extraction against the CDL, judged
   from netgen's JSON; ngspice on the extracted netlist with parasitic capacitance
   reproduces the Verilog model's Q under every timed stimulus of the cell at
   tt 27 C, ss -40 C and ss 125 C (below: the inputs change while CLK is high and while it
   is low, first just past the cell's own hold); signal pins hold an hd track crossing where the router's L1M1 via
   clears the cell's own met1 and mcon; a KLayout XOR on diff, poly, li1 and met1 finds the
   cell (whole and each row) equal to no sky130_fd_sc_hd cell. The vector files hold every
   input combination and every tie vector (sum T and T - 1) right after one of the
   opposite result. Damaged copies: one gap of li1, met1, poly and diff set exactly at its
   spacing rule (li.3, m1.2, poly.2, difftap.3; clean in both tools) and 0.02 um under it
   (reported by both under that rule alone) (DRC); a licon1 and an mcon that are the only
   link of their net, found in the drawn shapes (`damage.sole_contacts`), removed (LVS);
   one transistor's W, and its L, 1.1 % off either way (just past netgen's sky130A
   tolerance of 1 %, read from `sky130A_setup.tcl`) fails LVS on a property error, 0.9 % off
   passes; the 0.9 % copy fails under a setup with 0.8 times the tolerance and the 1.1 % copy
   passes under one with 1.2 times it, so the test pins the limit where the kit's setup puts
   it (LVS); two inputs swapped in the
   CDL's `.subckt` line, which the cell's own LVS passes (netgen pairs a top cell's pins by
   name), fail the interface check: the CDL's port order must be the Verilog module's, and
   the cell between taps must match a wrapper that calls the CDL by position in that order
   (a swap in the Verilog fails it too) (LVS); the TSPC dynamic node Y cut from its
   precharge (simulation); the pulsed latch's delay chain's end tied high, a latch open
   while CLK is high, which the vector bench (inputs changed only while CLK is low) passes
   (timed stimuli).
   **Registered, not latched** (`tests/test_edge_stimulus.py`,
   `estrel/signoff/stimulus.py`): a cell takes its function at the rising CLK edge and
   holds it to the next one, whatever the inputs do in between. **Each cell's own window**
   (`EdgeWindow`): around each rising edge its inputs must not move from its setup before
   the edge to its hold after it, both from its committed Liberty (`liberty_window`: the
   worst setup and the worst hold over every input, data rising and falling, at the table
   points around the stimuli's slews, CLK 10 and 500 ps by data 10 and 50 ps, each taken as
   at least 0; not the whole table, whose 1.5 ns data slew, which no stimulus uses, gives
   esmaj3sa_1 a hold of 831 ps): hold / setup 20.7 / 530.3 ps for esmaj3tspc_1, 535.8 / 0
   ps for esmaj3pl_1 (its setup is -215.0 ps), 137.3 / 14.0 ps for esmaj3sa_1 (the Liberty
   files of the library build named in `reports/characterization_cost.md`). Icarus takes
   that window; ngspice, which also runs at ss -40 C and ss 125 C where there is no Liberty
   yet, takes it times `CORNER_SCALE` = 1.25 (`corner_window`), sized by
   `reports/corner_holds.md` (`python tests/cost/corner_holds.py`, outside CI, the tree of
   commit 631b0f6 on 2 cores, 2582 CPU-s: every pin's setup and hold searched by the
   characterizer at the stimuli's 50 ps slews at tt 27, ss -40, ss 125, ff -40 and ff 125
   C on each cell rebuilt and extracted; the largest corner figure over the Liberty one is
   1.109, esmaj3pl_1's hold at ss -40 C, 592.0 ps; where the Liberty figure is at most 0
   every corner's is below 0). A stimulus is made for one cell's window, and one that moves
   an input inside it is refused for that cell (`InsideWindow`, naming the cell, the side
   and the Liberty figure) while it may run on another. Every cell's stimuli
   (`estrel.signoff.sim.stimuli`) are the edge stimulus of its function's vector file (each
   vector captured in turn, 4 ns period; one time step, 1 ps, past the window's hold, with
   CLK high, the inputs move to inputs of the other result (in Icarus 21, 536 and 138 ps
   after the edge for tspc, pl and sa; in ngspice 26, 670 and 172 ps, from the same Liberty
   files), again after CLK
   falls, then to the next vector; Q sampled with CLK high, with CLK low and just before
   the next edge; the decoys, with a step before each where it helps, chosen so that every
   pin rises and falls with CLK high and low and Q held at 0 and 1 to inputs of the other
   result, `change_faults`, so a model or cell that loads Q on one input's edge fails too;
   from the first move to the next vector the inputs are of the other result after every
   edge, so a model that loads Q again at any time in between fails) and each case of
   `STIMULUS_FILES` that keeps out of the window (`tests/fixtures/`, ../shared/cases/ as
   they came, checked byte for byte: `c-model-edge/`, 35 samples, inputs changed 2.5 ns
   after the edge, on every cell; `c-late-edge/`, 63 samples over 16 cycles of 10 ns,
   inputs moved to the other result 0.3 ns after each edge, on esmaj3tspc_1 and
   esmaj3sa_1 in Icarus and in ngspice, and refused for esmaj3pl_1 for its hold, which the
   test asserts: on its extraction, run outside CI, it takes the new inputs, 51, 63 and 55
   wrong samples of 63 at tt 27, ss -40 and ss 125 C). The window turns at its limits: a
   change at the hold and at the setup is taken, 1 ps inside either refused, one on the edge
   always refused; a Liberty missing, cut, empty, without one pin's hold arc or with a
   garbled value fails, and one raised value of one pin at a table point around the
   stimuli's slews sets the window while one at the 1.5 ns data slew does not. Each
   stimulus must show, for Q held at 0 and at 1, inputs of the other result while CLK is
   high, at the falling edge and while CLK is low, each sampled (`stimulus_faults`). Every
   cell's committed `.v` and `lib/estrel.v` run them in Icarus (`model_trace`: Q at each
   sample and every change of Q; Q must not move between the first sample after an edge
   and the last before the next one), and ngspice runs them on the extraction (50 ps
   edges, 5 fF on Q; Q within 0.18 V of its rail at each sample and over each held window):
   esmaj3tspc_1 and esmaj3sa_1 give 0 wrong samples of 63 on c-late-edge at tt 27, ss -40
   and ss 125 C, and every cell matches its model on its edge stimulus at all three.
   Planted faults (`tests/planted/*.patch`, each a deliberate test bug applied to a copy of
   `estrel/`): the Verilog writer emitting a latch open while CLK is high, a register that
   also captures on the falling edge, a latch open while CLK is low, a second load of Q
   0.6 ns after the edge after `endspecify` (issue 31), and a second load one time step
   after the edge stimulus' first move (just past the hold, at each cell's own delay); every
   model they write, each cell's and the library file's, fails every cell's edge stimulus
   (the two second loads at every one of its 23 samples), and on the cases gives wrong
   samples in Icarus, counts the test asserts in every CI run: on c-model-edge 18, 12, 16,
   0 and 0; on c-late-edge (tspc and sa) 63, 31, 31, 63 and 0 (the case moves its inputs
   only 0.3 ns after the edge: a load between a cell's hold and that is for the edge
   stimulus to catch). A second load one step before the first move (inside the hold,
   which the cell allows) passes every stimulus of every cell, as does the unpatched copy,
   which writes the committed models again; and the committed model with a second load
   added at every 0.1 ns from just past the hold to 3.5 ns fails each cell's edge stimulus.
   Cost (`taskset -c 1,7 /usr/bin/time .venv/bin/python -m pytest ...`, 2 cores, the tree
   of commit 631b0f6 with this change against the same commit without it, other jobs on
   other cores): `tests/test_edge_stimulus.py` 40 CPU-s (Icarus; 24 before); the post-layout
   tests (`test_central_cells.py -k "postlayout or sees_a_latch or cut_dynamic"`, with the
   rebuild and extraction) 167 CPU-s (119 before: c-late-edge's 160 ns runs on tspc and sa
   at the three corners add about 47): 14 to 32 s per cell and corner, and 20 s for the
   damaged pulsed latch; the vector bench they replaced cost 38 (`-k postlayout` on the
   tree of commit 0d9c3c6, cores 6 and 7). netgen adds up the W of parallel devices, so one finger of k
   1.5 % off moves the sum 1.5/k % and passes (tried on esmaj3sa_1 XMXL0 and esmaj3pl_1
   XMNF_0); the W/L damage is therefore made on a device with no parallel twin.
   For pl cells also (`tests/test_pulsed_latch.py`, `estrel/signoff/pulsed_latch.py`): the
   pulse window as the datasheet states it (measured by the build on the extracted netlist:
   pulse P at 50 % VDD against the latch's write time at ss -40 C and ss 125 C, the NAND
   taken out and PB from an ideal source, the shortest pulse that writes every vector from
   the opposite state; and at ff 125 C against the hold budget, the fastest clock-to-Q at
   0.5 fF of the kit dfxtp_1 and every library cell through every input and sensitizing
   assignment): the write margins must be positive,
   the window as a whole must agree with PENDING.md; the delay chain of the rebuilt cell cut
   to one stage and lengthened by four inverters must each fail the proof; and every window
   figure again on a second bench (`tests/independent/pl.py`, `tests/test_pl_independent.py`:
   its own decks, the write time by varying the chain instead).
   For sa cells also (`estrel/signoff/sense_amp.py`): the sense nodes at the end of
   evaluation (the one that fell <= 0.18 V, the other >= 1.62 V and never below 0.90 V) at
   the three corners; every tie vector decided right with a 100 mV handicap on its "1"
   inputs at the three corners, while the cell with its tie-breaker dropped from the
   extracted netlist fails at the sum = T - 1 ties (a measured margin, not luck); an input
   finger moved from the input bank to the reference bank caught by LVS and by simulation;
   the datasheet's mismatch Monte Carlo (tt_mm at -40/27/125 C, ss_mm -40 C, ff_mm 125 C,
   40 samples each, seeds 1..40: made by the build, made again and compared in stage 3)
   with no wrong decision, and the Monte Carlo shown to count wrong decisions on the cell
   without its tie-breaker. The datasheet's sa figures are met again
   on a second bench written apart from `estrel.signoff` (`tests/independent/sa.py`: its own
   decks, sources and `.meas`): the tie margins within 25 mV (healthy at sum = T, without
   the tie-breaker at sum = T - 1), the three worst sense-node levels over every vector at
   tt 27, ss -40 and ss 125 C within 25 mV, and six mismatch draws (all right, clock-to-Q
   spread over the draws; the cell without its tie-breaker wrong in some).
2. **routed block** (`tests/test_block.py`, `block/README.md`): OpenROAD with
   `-additional_sites`, taps, PDN with met4 straps, place, design-rule and hold repair
   (kit buffers and delay cells: the pulsed latch's positive hold), route, OpenRCX with the tt corner's
   RC rules; 0 DRC in the router, Magic and KLayout; LVS match in every circuit netgen
   compares; OpenSTA with the SDC written from SPEC.md's "Block sign-off" table
   (`estrel/block/constraints.py`, the one place those values live), derates applied, no
   slew, capacitance or fanout violator, setup and hold slack >= 0. Damaged copies: two
   voters' inputs swapped (LVS), a W changed in a committed CDL (LVS, property error inside
   the cell), the period set to 1000 ns (spec comparison), the period below the critical path
   (negative slack), each limit made tight (violators). The block report made from the run
   against the committed `reports/block.md` (run line left out, as a committed view), and
   `block/README.md` stating no figure of a run but as a row of that report.
3. **sequential Liberty arcs** (`tests/test_characterize_selftest.py`,
   `tests/test_liberty_whole.py`, `tests/test_liberty_arcs.py`,
   `tests/test_committed_views.py`): the whole library built again from source
   (`python -m estrel.build library --no-commit`, started by `estrel/ci.py` with the run, in
   the background at the lowest priority and in a build tree of its own,
   `build/ci-regeneration/`, so that it takes the core stages 1 and 2 leave idle; stage 3
   waits for it, and its failure fails stage 3) and every committed view compared with it
   in both directions (the rebuild runs with `--check-committed`: every other figure
   measured again, every committed setup and hold value, 108 per cell, checked by its
   bracket instead of searched; stage 3 fails on any value that does not pass at itself at
   every sensitizing assignment and fail 0.5 ps to the unsafe side at one); the Liberty
   functions evaluated; lib/estrel.v with a changed function failing the timed stimuli; no bench, reader or writer assumes a
   threshold function (a call without the cell's own is an error; a behavioural
   2A+B+C >= 3 DUT passes judged as itself and fails judged as a majority, at A=0 B=1 C=1
   alone); the search and the bracket check tried
   (`tests/test_constraint_search.py`, below); one arc re-simulated; every Liberty entry and every datasheet figure against the
   independent bench (`tests/test_independent_bench.py`, below). Damaged copies: a LEF pin
   moved off its shape, a Liberty delay halved, next_state, timing_sense and time_unit
   changed, the library Verilog's function changed, a CDL W changed, a datasheet figure and
   a picture changed, a stray and a missing committed file; and, caught by the independent
   bench, Liberty cell_rise and cell_fall swapped, a setup table replaced by the hold table,
   a pin capacitance doubled, the datasheet's clock-only energy replaced by the mean of its
   two cases, rise_power and fall_power swapped, rise_transition and fall_transition
   swapped; and planted faults (`tests/planted/constraint_data_ramp_short.patch` and
   `constraint_data_ramp_long.patch`, deliberate test bugs applied to a copy of `estrel/`):
   a constraint bench whose data ramp is 0.6 x or 1 / 0.6 x as long as the tabled slew
   says; the copy searches the first cell's setup at the table point of the largest data
   slew the bench tries, in the setup table that moves most along the data slew there
   (esmaj3tspc_1, A, D falling, CLK 10 ps, data 1.5 ns: 663.34 and 1022.69 ps against the
   committed 817.06 ps), the value is written into a copy of the Liberty, read by OpenSTA and
   tried as the committed values are, and fails; the copy unpatched gives 817.04 ps and
   passes (below).
4. **other cells** (`tests/test_other_cells.py`): every cell that is not a central one.

### The independent bench

`tests/independent/` is a second measurement path, written apart from
`estrel/signoff/characterize.py`: its own decks (whole decks run with `ngspice -b`, no session
and no `alter`), its own stimuli (PWL sources; kit `sky130_fd_sc_hd__dfxtp_1` flops, extracted
by Magic, launching the data of the clock-to-Q runs), its own windows and its own reading of
the results. It shares with the characterizer only the extracted netlists, the kit's models
and the definitions each datasheet states in its section "How each figure is measured"
(thresholds, slews, loads, the 10 % push-out, the energy window and period). What a cell
claims is read the way a library user reads it: timing and power through OpenSTA on a small
chain (a kit dfxtp_1 per input -> the cell -> a load; a second copy of the cell with its
inputs on ports, for the setup and hold tables), plain Liberty numbers with liberty-parser
(`estrel.views.libread`), datasheet figures from the table. For every cell at tt 27 C (the slow and fast corners join
when they exist), and for the kit pair's datasheet column:

* **clock-to-Q walk**: the vector file of `tests/cases/` and then each input alone rising
  and falling at each of its sensitizing assignments, launched through the kit flops; Q's
  clock-to-Q and 20-80 % slew at every change, at the datasheet's two points (10 ps CLK,
  0.5 and 5 fF) and the tables' far corner (largest CLK slew, Q's `max_capacitance`); the
  slowest edge against OpenSTA's `cell_rise` / `cell_fall` delay and its slew against
  `rise_transition` / `fall_transition`, and against the datasheet's rows;
* **setup and hold trials**: each value OpenSTA takes from the Liberty (every input, data
  rising and falling, 5 fF), at the datasheet's point (10 ps CLK and data slew) and at
  points of every setup and hold table read from that table's own index_1 (CLK slew) and
  index_2 (data slew) (`tests/independent/liberty.py: constraint_points`: the first point
  and an anti-diagonal, so every CLK slew and every data slew of the table is tried; on the
  3 x 3 tables CLK 10 ps with data 1.5 ns, CLK 0.5 ns with data 50 ps, CLK 1.5 ns with data
  10 ps), run 5 ps inside it, which must pass at every sensitizing assignment of the other
  inputs, and 5 ps outside, which must fail at one (a run passes when Q is captured within
  110 % of a reference clock-to-Q and still right at the next rising edge 5 ns later); the
  kit pair's datasheet values likewise.  Each run is framed as the datasheet defines it,
  on a CLK of its own: a pulse that sets Q, then 1 ns with nothing moving, the data's ramp
  s / 0.6 long for a 20-80 % slew s, the reference's data settled 2 ns before the CLK ramp
  begins, a hold run's data at the captured value 1 ns before the CLK ramp and its own
  leaving ramp begin, the edge under test as early as these allow (a CLK shared by a deck's
  copies gave some of them a longer quiet time, which moves the pl cell's holds at the
  1.5 ns data slew, below);
* **capacitance**: the settled charge each pin draws over a 50 ps ramp and 2 ns after it
  (the characterizer: 100 ps and 1 ns), in every state (a data pin with CLK low and high and
  the other inputs at every level, CLK at every input vector); the worst against
  `rise_capacitance`, `fall_capacitance`, `capacitance` and the datasheet;
* **energy**: supply energy of a running clock with every input vector held, and with each
  input toggling at each of its sensitizing assignments; the worst cases against the
  datasheet's rows, the CLK and Q `internal_power` against the parts of those cycles, and
  OpenSTA's `report_power` (clock running with Q still; Q toggling every cycle) against the
  worst cycles;
* **geometry**: Liberty and datasheet area and size against the GDS prBoundary (the kit
  pair: the kit LEF);
* **the sa figures** (`tests/independent/sa.py`, stage 1): tie margins, the worst sense-node
  levels over every vector at tt 27, ss -40 and ss 125 C, mismatch draws.

Coverage is checked, not assumed: every kind of entry in a committed Liberty must have a
check in `tests/independent/liberty.py: CHECKED` (a `leakage_power` or `min_pulse_width`
that lands without one fails), and every datasheet row a check in `ROW_CHECKS`.

| figure | tolerance | the benches agree within | what it must catch, and by how much that differs |
|---|---|---|---|
| clock-to-Q | 2 % or 2 ps | 1.5 % (kit flops instead of ideal sources on the inputs move the tspc cell's Q rise 1 ps) | rise and fall swapped: 13 % (sa) to 47 % (tspc); the sa cell's fastest input vector (sum 3) instead of its slowest: 10 %, the mean over its vectors: 2.6 %; a factor of 2 |
| Q transition | 1 % or 1 ps | 0.1 % | rise and fall swapped: 17 % or more |
| setup, hold (every table at the datasheet's point and its `constraint_points`) | a run 5 ps inside passes at every assignment, 5 ps outside fails at one: the claim within 5 ps of the worst assignment's boundary either way | the value, within 0.14 ps on the safe side of its boundary; at the new points every value of the three cells but one (esmaj3pl_1, below) | setup and hold swapped: 65 ps (sa) or more; the sa cell's rise and fall setup swapped: 7 ps; the tspc cell's easier assignment instead of the worst: up to 27 ps; a factor of 2; a data ramp 0.6 x as long: 154 ps (tspc setup A fall at CLK 10 ps, data 1.5 ns), 1 / 0.6 x: 206 ps |
| capacitance | 1 % or 0.02 fF | 0.4 % | the best state instead of the worst: 15 % (tspc CLK) or more; the old 0.1 ns window: 7 to 24 %; a factor of 2 |
| energy per cycle | 0.1 % or 0.1 fJ | 0.05 % | the mean of the two clock-only cases instead of the worst: 0.16 % (pl), 0.8 % (sa), 50 % (tspc) |
| Liberty internal power | 0.1 % of the cycle energies it is made of, or 0.05 fJ | 0.01 fJ | rise and fall swapped: CLK 64 % (sa) or more, Q 0.34 fJ (sa, 0.2 % of its cycles) or more |

Each tolerance is tried just inside and just past its limit on both sides
(`test_tolerance_turns_at_its_limit`), the setup/hold step on a real claim: runs 0.5 ps apart
find where the runs start to pass (t), and claims at t - 5 and t + 4.5 ps hold while t - 5.5
and t + 5 ps do not (`test_constraint_step_turns_at_its_limit`); and on a pass mark of known
boundaries (`test_table_tolerance_turns_at_its_limit`: claims 4.99 ps either side of the
worst assignment's boundary hold, 5.01 ps either side do not, the easier assignment's
value does not); one claim off at one table point of two fails the comparison
(`test_table_findings_name_the_one_failing_point`); a Liberty whose setup/hold table has an
index removed, values cut, its template's axes swapped or no such table fails to give
points (`test_table_points_are_read_from_the_liberty`).

**What the table points found** (`tests/test_independent_bench.py` on commit 957397d with
the views of a26289f, `taskset -c 5,6`, other jobs on the machine's other cores): every
setup and hold value of the three cells at the three table points holds within 5 ps but
one. esmaj3pl_1's hold of B with D rising at
CLK 10 ps, data 1.5 ns, 415.65 ps, fails with A = 0, C = 1 already 5 ps inside it; the
bench's runs 2 ps apart turn between 420 and 422 ps. The characterizer's own runs
(`ConstraintBench.run` with its frame changed, outside CI on the same tree, 1 core, by a
script that was not kept) turn at the committed value in its own frame, whose Q-setting
pulse holds CLK high for 0.60 ns (the cell's clock-to-Q); between 420 and 422 ps with that
pulse 1 ns wide, as on the bench; between 422 and 424 ps with 2 ns of quiet time after the
pulse instead of 1 ns, and between 430 and 432 ps with 5 ns. This hold grows with the time
CLK spent high and low before the edge, which the datasheet's definition leaves open, so
the committed value is not the worst a running clock gives (16 ps short or more with CLK
low for 5 ns). It is not mended: the characterizer's frame (`CharConfig.quiet` and its
Q-setting pulse) would have to give the worst over a running clock's history, and the whole
library characterized again, which this landing does not do. So it is a row of PENDING.md
(`indep-hold:esmaj3pl_1:B-rise:clk10ps-data1500ps`, measured: the committed 415.65 ps
against the bench's boundary between 420 and 422 ps; `estrel.pending.INDEPENDENT_SHORT`),
and stage 3's test expects exactly the listed claims short: it fails on any other claim
found short, and on a listed one found holding (its row must then go).

The table points and the planted faults cost about 650 CPU-s on 2 cores: `tests/test_independent_bench.py` under `taskset -c 5,6
/usr/bin/time` took 2152 CPU-s and 1237 s on commit 957397d, 1505 CPU-s and 856 s on main
at d0c728b (same cores, other jobs on the machine's other cores); of it the three
planted-fault tests about 95 CPU-s (a search of one value by a copy of the characterizer and
two trial decks each) and each new table point about 250 CPU-s (twelve decks, one per
trial reference, per cell).

### Checks, what each compares, and its tolerance

| check | compares | tolerance |
|---|---|---|
| DRC (stage 1, 2) | Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on the cell between taps, abutment arrays, between hd rows of kit taps, two cells in neighbouring estrel_dbl rows (every line of the case c-row-stack and the placements from the cell table, each line judged on its own) and the routed block | 0 errors per layout, and per line of the row stack |
| VGND edges (stage 1) | every cell's shapes within half of each layer's largest spacing of a VGND edge: inside the cell's width, the same from site to site, mirror-symmetric, equal to the template frame's (klayout.db) | exact (one grid step into a band fails) |
| pulse window (stage 1, pl) | datasheet margins: pulse - write time at ss -40 C and ss 125 C, hold budget - pulse at ff 125 C; damaged chains (one stage, four inverters more) | write margins > 0; the window as PENDING.md says; damaged copies fail |
| pulse window, second bench (stage 1, pl) | pulse widths, write times (the chain varied), hold budget against the datasheet | pulse and budget 3 % or 2 ps, write time 5 % or 3 ps, margins 0.2 ps |
| LVS (stage 1, 2) | Magic extraction against the CDL from the circuit (cells) or the routed netlist + kit CDL + committed CDL (block), judged from every circuit entry of netgen's JSON (nets, devices, pins, device counts, properties) and its report ("do not match", property errors) | exact; any subcircuit's fault fails |
| LVS tolerance (stage 1) | one unparalleled transistor's W and L, each 1.1 % and 0.9 % off either way, against the kit setup's relative tolerance; the same copies under 0.8 x and 1.2 x that tolerance | 1 % (sky130A_setup.tcl): 1.1 % fails, 0.9 % passes (fails under 0.8 %; 1.1 % passes under 1.2 %) |
| interface (stage 1) | the CDL `.subckt` port order against the Verilog module's; the cell between taps (its pin texts in the harness top) against a wrapper calling the CDL by position in that order | exact |
| post-layout function (stage 1) | ngspice on the extraction under every timed stimulus of the cell (the vector file's edge stimulus, inputs first moved 1 ps past the cell's Liberty hold x 1.25; each case that keeps out of that window: c-model-edge on every cell, c-late-edge, inputs moved 0.3 ns after each edge, on esmaj3tspc_1 and esmaj3sa_1; inputs changed while CLK is high and while it is low), Q at every sample and over every held window, against the Verilog model (Icarus) at tt 27, ss -40, ss 125 C | equal; Q within 10 % of VDD (0.18 V) of its rail |
| Verilog models hold Q (stage 1) | every cell's `.v` and `lib/estrel.v` in Icarus under the cell's stimuli made for its Liberty window (edge stimulus first moved 1 ps past the hold; the cases that keep out of it) against the function taken at the rising edge; planted latch, both-edge, 0.6 ns second-load and just-past-the-hold second-load writers; a second load just inside the hold | equal at every sample, no change of Q inside a held window; the planted wrong models fail every cell's edge stimulus and give the stated wrong samples on each case; the load inside the hold passes |
| cell window (stage 1) | each cell's setup and hold (worst over pins and data edges at the Liberty points around the stimuli's slews, at least 0; x 1.25 for ngspice, `reports/corner_holds.md`) against every input change of a stimulus; the Liberty it comes from | a change at the limit taken, 1 ps inside refused (naming the cell); a missing or garbled Liberty fails |
| sense-node swing (stage 1, sa) | node that fell / the other / its dip at the end of evaluation | <= 0.18 V / >= 1.62 V / >= 0.90 V |
| tie margin (stage 1, sa) | every tie vector right with a 100 mV handicap; without the tie-breaker wrong | the handicap |
| models named (stage 1) | each committed Liberty header, datasheet and `reports/characterization_cost.md` against `kit.models_named` (file under $PDK_ROOT, section, `.spiceinit` settings); the decks' `.lib` line and `.spiceinit` (characterizer and independent bench); README | named exactly; the kit's other library named nowhere as a source |
| committed CDL (stage 1, 3) | `cells/<c>/<c>.cdl` against `to_cdl(circuit)` | byte for byte |
| committed views (stage 3) | every file `make library` writes (cells/<c>/ and lib/) against a regeneration from source, both directions, no stray folder (`estrel/signoff/committed.py`) | per kind, below |
| - CDL, LEF | text | byte for byte |
| - Liberty | every group and attribute (`estrel/views/libcheck.py`): strings and units exact; timing tables | 1 % or 0.5 ps; other numbers 1 %; indices 1e-9; library-level numbers exact |
| - Verilog, datasheets | text with the numbers taken out, then each number | integers exact; others 1 % or one unit of the last printed digit; 0.5 ps on times |
| - pictures | decoded pixels | same size, <= 0.2 % of pixels different |
| Liberty functions (stage 3) | next_state on every input vector against the cell's threshold function; clocked_on the clock pin; Q's function the ff state; no other sequential group | exact |
| library Liberty (stage 3) | `lib/*.lib` holds exactly the cells' files' cells, equal, same library attributes | exact |
| constraints hold (stage 3) | every committed setup/hold value (every pin, edge and 3 x 3 table point) checked by its bracket in the rebuild: passes at its value at every sensitizing assignment, fails 0.5 ps to the unsafe side at one; a run passes only if Q is captured within the 10 % push-out and still right at the next rising CLK edge (>= 5 ns later) | 0.5 ps |
| bracket at its limits (stage 3) | committed values of pin A (first point, setup and hold, rise and fall) of every central cell moved 0.3 ps to the safe side (must pass) and 0.6 ps to the unsafe side (must fail); synthetic benches at 0, 0.4, 0.49 ps (pass) and -0.01, -0.6, 0.51, 0.6 ps (fail) from the boundary | 0.5 ps |
| search against plain bisection (stage 3) | esmaj3tspc_1 at four table points (a push-out boundary, a late flip, the slowest slews, the middle point): the search's value and a plain bisection's (long runs, cold bracket) | 0.5 ps |
| Liberty arc (stage 3) | one clock-to-Q point re-simulated | 5 % or 2 ps |
| independent bench (stage 3) | every Liberty entry kind and every datasheet figure, above; every setup and hold table at the datasheet's point and at points read from its own indices (3 x 3: CLK 10 ps / data 1.5 ns, 0.5 ns / 50 ps, 1.5 ns / 10 ps); planted data ramps 0.6 x and 1 / 0.6 x as long, searched by a copy at the largest data slew, must fail | per figure, above; setup and hold 5 ps either way |
| Verilog specify (stage 3) | specify numbers against the Liberty's table points | equal to 0.1 ps |
| block spec (stage 2) | `SPEC_SIGNOFF` against SPEC.md's "Block sign-off" table, the nine corner/RC pairs; the SDC STA read; what OpenSTA holds after reading it | exact; OpenSTA's floats 1e-6 |
| block timing (stage 2) | setup and hold WNS; derate per path stage; slew, capacitance and fanout violators | >= 0; 2 fs; 0 |
| block report (stage 2) | `reports/block.md` against the report made from CI's run (run line left out; the committed one names command, commit, cores); each number with a unit in `block/README.md` against the code's constants and the report's rows | as the committed views' text; constants relative 1e-9 |
| block report, second reading (stage 2) | the report's slacks against OpenSTA's own `sta.rpt` (each path by its Path Type), its die and instances by master against the routed DEF (`tests/independent/block.py`); a setup/hold swap, a doubled slack, a count one off, the die moved, a slack 0.6 ps past sta.rpt's printed value either way must fail, 0.4 ps passes | 0.5 ps (half sta.rpt's last digit); die and counts exact |

Rules kept: one run folder per worker under `build/`, one ngspice process per corner with
`set num_threads=1`, limits by count (search runs, iterations), never by seconds; nothing
is skipped: figures not met are rows of `PENDING.md`, and a row whose figure is now met fails CI
until it is removed.
