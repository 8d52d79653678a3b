# The Estrel block

`vote_pipeline.v`: three WIDTH-bit kit-flip-flop registers (a, b, c), one Estrel majority cell per
bit voting and registering the three copies, and a kit-cell disagreement flag (`err`). The voters
are named in two lines at the top of the file and nowhere else:

```verilog
`define VOTER_0 esmaj3tspc_1
`define VOTER_1 esmaj3pl_1
`define VOTER_2 esmaj3sa_1
```

so bit i takes `VOTER_<i mod 3>`: WIDTH=8 gives esmaj3tspc_1 on bits 0, 3, 6, esmaj3pl_1 on
bits 1, 4, 7 and esmaj3sa_1 on bits 2, 5, each voter driven by three kit dfxtp_1 registers
(the pulsed latch's positive hold is met there: `result.json` gives the hold slack per
Estrel cell). A voter named there that is neither a kit cell nor in `estrel.cells.library()`
stops the flow at once. Yosys only elaborates the file (hierarchy, flatten; no technology
mapping), with the Estrel cells' ports from `lib/estrel.v` (`read_verilog -lib`) and the kit
cells' from black boxes in the file: every instance is written out explicitly in the
Verilog. The default is the spec's size, WIDTH=8: one voter per bit and 3 x WIDTH + 1 kit
flip-flops; the instance counts of the elaborated and the routed netlist, with the buffers
and delay cells the flow inserts, are in `reports/block.md`.

Run: `make block` (or `python -m estrel.build block`, or `estrel.block.flow.run_block(workdir)`;
`run_block(workdir, verilog=path)` runs another variant of the Verilog with the same top and
WIDTH; `run_block(workdir, signoff=...)` times with other constraints than the spec's).
Outputs stay in `build/block/` (never committed); `result.json` holds the figures, each
step's time among them (`times`).

## The block report: `reports/block.md`
Every figure of the block that a document may quote is in `reports/block.md`, and only
there: verdict; setup and hold WNS and TNS, the clock period and the shortest period met;
violators per kind; the derate proof's setup and hold paths (start and end pins, points,
stages, cell arcs, arrival at the end derated and plain, their ratio, worst stage
deviation); per Estrel cell type its instances and worst slack at its data pins and through
its outputs; floorplan (cell area, core, die, widest cell); instance counts of the routed
netlist against the elaborated one (Estrel cells, kit flip-flops, other kit cells, what the
flow inserted or changed, one row per master); DRC counts (router, Magic, KLayout); LVS
verdict and the circuit pairs compared. `estrel.block.report.block_report` writes it from the
flow's `BlockResult` alone, with the digits the tools give (ns with 4 decimals, um with 2),
and names the run (`estrel.views.cost.run_line`: command, commit, cores, date); a figure the
result lacks stops it (`ReportError`), never a blank. `make block` writes it, staged in
`build/block/report/` and then copied into `reports/`, only when the block is clean: a flow
that fails leaves the committed report as it was.

CI also reads the report's slacks, die and instance counts a second way, from OpenSTA's own
timing report (`sta.rpt`) and the routed DEF (`tests/independent/block.py`, written apart
from the report's writer; half a unit of `sta.rpt`'s last digit on slacks, exact on the
die and the counts).

CI (`tests/test_block.py`, stage 2) makes the report again from its own run and compares it
with the committed one (`estrel.block.report.report_differences`): the committed one must name its run
(`python -m estrel.build block`, a commit, cores), and with the run lines left out, line by
line through `estrel.signoff.committed.text_differences`, as every other committed view
(words equal, integers exact, other numbers within 1 % or one unit of their last printed
digit). A change that moves a figure of the block past its tolerance, or adds or removes a
row, therefore fails CI until `make block` is run again and its report committed.

This file quotes no figure of a run: `tests/test_block.py` fails if it holds a number with a
unit of a measured quantity (time, length, area, capacitance, %, ...) that is neither a
constant of the code (`estrel.block.report.code_quantities`: `SPEC_SIGNOFF`'s values, `DERATE_ABS_TOL_S`,
the template's heights and widths, the least tap distance of `floorplan_place_route.tcl`,
the committed views' relative tolerance) nor on a line that is a whole row of
`reports/block.md` (`estrel.block.report.doc_figure_faults`).

## Sign-off constraints: one place
Every value of SPEC.md's "Block sign-off" table is a field of one frozen dataclass,
`estrel.block.constraints.BlockSignoff`, and the spec's values are the constant `SPEC_SIGNOFF`
(times in ns, capacitances in pF, the Liberty units): clock port `clk`, period 5.0, ideal,
transition 0.10; uncertainty setup 0.10 / hold 0.05; input and output delay 1.0; input
transition 0.10; output load 0.010 pF; derates late 1.05 / early 0.95 (cell and net delays);
max_transition 1.5; max_capacitance `None` (each Liberty pin's own); max fanout 10; 0
violators; slack pass mark 0. Its nine corners are `Corner(process, temperature, rc)`:
tt/ss/ff x -40/27/125 C with nom/max/min RC, and `rc_rules_file(corner)` is
`$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`
(`corner_table()`: name -> (process, temperature, rules file), all nine). `RUN_CORNER` is
tt 27 C, the only corner with a Liberty of our cells today; its nom rules are what OpenRCX
extracts with (`floorplan_place_route.tcl` gets the file in `BLOCK_RCX_RULES` and prints it
back; the flow stops if OpenROAD used another). The others are checked against the spec now
and used when their Liberty files arrive. Nothing else in the flow holds a constraint number.

- **SDC**: `constraints.write_sdc` writes `<workdir>/vote_pipeline.sdc` from a `BlockSignoff`
  on the ports of the netlist STA reads (`netlist.module_ports`): the clock on its port, input
  delay and transition on every input but the clock, output delay and load on every output,
  nothing on the supplies (inout); `set_timing_derate -late/-early` for `-cell_delay` and
  `-net_delay`; `set_max_transition` and `set_max_fanout` on the design;
  `set_max_capacitance` only if the dataclass names one (the spec's does not: the Liberty
  pins' limits apply). `sta.tcl` reads it with `read_sdc` and holds no value of its own.
- **What OpenSTA holds**: right after `read_sdc`, `sta.tcl` has OpenSTA write its constraints
  back (`write_sdc` -> `vote_pipeline.held.sdc`) and prints its getters in SI units (clock
  period and the four clock slews, `is_propagated`, sources; each port's direction and
  `port_ext_pin_cap`). `sta.held_differences` compares both with the dataclass (relative
  1e-6: OpenSTA keeps floats and writes 6 decimals), port by port; an extra constraint of any
  other form is a difference too. `BlockResult.sta_held_differences` must be empty.
- **Derates, shown**: at the end of `sta.tcl`, for setup and hold, the worst path that has a
  cell arc after its startpoint is timed with the derates, then `unset_timing_derate` and the
  same path again (`-through` every point). Each stage (cell arc into a driver pin, net arc
  into a load pin) must be its plain delay x 1.05 (setup) or x 0.95 (hold) within 2 fs
  (OpenSTA keeps arrivals as 32-bit floats: a stage's delay carries their rounding, a unit
  of the last bit being about a tenth of the tolerance at the block's arrivals);
  `BlockResult.derate_differences` must be empty. The two paths (points, stages, arrivals,
  worst deviation) of the run it names: `reports/block.md`, "Derate proof".
- **Violators**: `sta.tcl` writes `report_check_types -max_slew -max_capacitance -max_fanout
  -violators` into `sta.rpt` and prints OpenSTA's `max_slew_violation_count`,
  `max_capacitance_violation_count`, `max_fanout_violation_count` (pins over the lower of
  the SDC's and the Liberty pin's limit; nets over max_fanout). `BlockResult.violators` holds
  them; `clean` needs each kind present and at most `max_violators` (0).
- **Verdict**: `BlockResult.timing_clean` = setup and hold WNS >= `min_slack_ns`, the three
  violator counts at 0, no held difference, no derate difference; `clean` = that and DRC 0
  (router, Magic, KLayout), LVS match, Estrel cells on estrel_dbl rows, rails alternating.
- **STA alone**: `sta.run_sta(workdir, verilog, spef, estrel_instances, flow.sta_libs(), signoff)` re-runs STA
  on a routed block's files in another folder; `flow.apply_sta(result, sta)` puts its figures
  into a `BlockResult` (its verdict follows them).

With the spec's constraints (WIDTH=8) the block must have setup and hold WNS >= 0 and no
violator of any kind; what the run that `reports/block.md` names gave is there.

Checks in `tests/test_block.py`:

| check | compares | tolerance |
|---|---|---|
| constants = spec | SPEC.md's table (`../shared/SPEC.md`) parsed, units to ns/pF, against every field of `SPEC_SIGNOFF` (a field the parse lacks fails too); the nine corner/RC pairs and rules file names, each file in the kit | relative 1e-12 |
| damaged constant | `dataclasses.replace(SPEC_SIGNOFF, period_ns=1000)`: the comparison reports `period_ns` and nothing else | |
| SDC from the constant | the SDC STA read = `sdc_text(SPEC_SIGNOFF, ports of the netlist)` | exact text |
| OpenSTA holds the values | held SDC and getters, value by value and port by port, against the constant | relative 1e-6 |
| derates applied | each stage of the setup and hold paths with vs without derate; whole path | 2 fs per stage, relative 1e-5 whole |
| period below the critical path | STA alone at half the shortest period the block meets (spec period - setup WNS): setup WNS < 0, not clean; the held check against the spec names the period | |
| each violator kind | STA alone with max_transition, max_capacitance and max fanout made tight, one at a time (the limits of `test_each_violator_kind_fails`): that kind > 0, the others 0, slack met, not clean; the real run has 0 of each | count |
| block report | the report made from this run against the committed `reports/block.md`, run lines left out; the committed one names its run (command, commit, cores); damaged copies: missing, empty, cut short, a row removed or added, a figure garbled, the run line removed, without commit or cores, of another command; one figure moved 1.1 x / 0.9 x its tolerance (caught / not), one count one more; a result with a figure missing makes no report; a block that is not clean leaves the committed report untouched | words and integers exact; other numbers 1 % or one unit of the last digit |
| figures of this file | every number with a unit: a constant of the code or on a whole row of `reports/block.md`; a copy with one figure added (a range, a list, a constant in another unit, a constant off by more than 1e-9, no number) is caught; a missing file fails | relative 1e-9 |

## Which cells, which pins: read, not listed
Nothing downstream of the Verilog names an Estrel cell or pin:

- **Cells**: the Estrel cells are the masters of the elaborated netlist that are cells of
  `estrel.cells.library()` (`flow.estrel_cells`), with their instance counts. Any other master
  that is not a kit cell (`sky130_fd_sc_hd__*`) is an error.
- **Views**, for each of those cells (`flow.cell_views`): its GDS written from source into the
  work folder, `cells/<cell>/<cell>.cdl`, a MACRO on SITE estrel_dbl in `lib/estrel.lef` (which
  defines the SITE once), a cell in `lib/estrel_tt_027C_1v80.lib`; every pin the netlist connects
  must be in the Liberty cell, the LEF MACRO and the CDL subckt. A missing one stops the flow
  with an error naming the cell and the view ("missing", "no MACRO", "has no cell", "pins ... not
  in its ...").
- **Rows**: `flow.check_dbl_rows` takes every library cell and checks that each instance sits on
  an estrel_dbl row (origin at a dbl row's y, on its site grid); `result.json` has the counts per
  cell (`dbl_row_instances`, `off_dbl_rows`).
- **Timing**: `sta.tcl` gets the cell names (`BLOCK_ESTREL_CELLS`) and reads each cell's pins from
  its Liberty cell: data pins = inputs that are not clocks (`is_clock`/`is_register_clock`), the
  clock pin, the outputs. Per cell type it prints `ESTREL cell <cell> instances n data .. clock ..
  out .. setup s hold h out_setup s out_hold h` (worst slack at its data pins and through its
  outputs) and writes the worst setup and hold paths into its data pins and through its outputs
  into `sta.rpt`. The flow checks that STA linked every Estrel instance and that the data pins
  it found are the library table's inputs for that cell (`result.json`: `cell_timing`).
- **Floorplan**: the core area is summed over the netlist's masters (whatever their width); the
  core is at least twice the widest cell wide. Cell area, core, die and widest cell of the
  run it names: `reports/block.md`, "Floorplan".
- **Damaged copies** (`tests/test_block.py`): the first two voters of the routed netlist
  exchange the nets on their first data pin (read from STA's per-cell pins) in the LVS
  reference; netgen must report a mismatch. One transistor's W in the first Estrel cell's
  committed CDL doubled (`tests/damage.py: change_cdl_w`, written to a copy): LVS must fail
  on that cell's subcircuit (below).

## LVS judgement
netgen compares the block hierarchically: the device black boxes, then each kit cell and each
Estrel cell type as a subcircuit, then the top. It exits 0 on a mismatch, and a property error
inside a cell only shows as "Netlists match uniquely with property errors." in that cell's
section and "The following cells had property errors:" after the final "Circuits match
uniquely." (a changed W in a committed CDL passed the old judge, which read the top pair
only). `estrel.signoff.lvs.netgen_lvs` (cell runs and the block alike) fails unless, for
every entry of netgen's `comp.json` (every circuit pair):

| check | compares | tolerance |
|---|---|---|
| `badnets` empty | nets netgen could not match | none |
| `badelements` empty | devices netgen could not match | none |
| `properties` empty | device properties (W, L, ...) layout vs schematic | netgen's own (the relative cutoff of the kit's `sky130A_setup.tcl`) |
| pins | layout and schematic pin lists equal, no `(no matching pin)` | exact |
| device counts | per device class, layout vs schematic | exact |

and the JSON has the top pair, and the report (`comp.out` + stdout) says `Circuits match
uniquely.` and none of `Netlists do not match`, `Property errors were found.`, `with property
errors`, `had property errors`. Each reason names its circuit pair (`esmaj3tspc_1: 1 property
errors: sky130_fd_pr__nfet_01v8:8: w 0.42 vs sky130_fd_pr__nfet_01v8:MNA1: w 0.84`), plus
`property errors` and `property errors in <cells>` from the report. `LvsResult.circuits` lists
the pairs compared; `BlockResult.lvs_circuits` must hold every master of the routed netlist.
Tests: the block's LVS re-run with the changed-W CDL must fail with a reason naming the cell
and its property error while the healthy block matches; the healthy `comp.json` with, in one
Estrel cell's entry, unmatched nets, unmatched devices, a `(no matching pin)`, a device count
or a property error (one at a time, through `lvs.lvs_reasons`) must fail naming that cell, as
must a JSON without the top pair.

| step | tool | where |
|---|---|---|
| elaborate; Estrel cells of the netlist; their views | `yosys -q -p ...` | `flow.elaborate`, `flow.estrel_cells`, `flow.cell_views` |
| floorplan, taps (as far apart as the widest cell needs, at least 14 um), PDN, place, design-rule repair (`repair_design` with the kit and our tt Liberty, the block's SDC and the platform's wire RC: kit buffers where a net would pass a pin's max_capacitance, e.g. a voter driving an output port), hold repair (`repair_timing -hold`: kit delay cells where a positive hold, the pulsed latch's, is not met by the kit flip-flops' clock-to-Q; none elsewhere), route, RCX (the run corner's rules), fill, DEF/Verilog | `openroad -exit -no_init -threads 2` | `floorplan_place_route.tcl` |
| DEF + kit GDS + cell GDS -> GDS | Magic | `merge_gds.tcl` |
| DRC drc(full) (flattened), then LVS extraction | Magic | `estrel.signoff.drc.magic_drc`, `estrel.signoff.extract.extract` |
| DRC feol/beol/offgrid, beside Magic | KLayout kit deck | `estrel.signoff.drc.klayout_drc` |
| LVS reference | kit CDL + our CDL via `estrel.signoff.lvs.cdl_to_spice`, routed `.pg.v` -> SPICE | `flow.lvs_reference` |
| LVS | netgen, JSON + report + pin lists | `estrel.signoff.lvs.netgen_lvs` |
| SDC from the sign-off constraints | `estrel.block.constraints.write_sdc` | `vote_pipeline.sdc` |
| STA | `sta -no_init -exit`, ideal clock, SPEF, `read_sdc` | `sta.run_sta`, `sta.tcl` -> `sta.rpt`, `vote_pipeline.held.sdc` |

STA reports the worst setup/hold slack overall, the slew/capacitance/fanout violators, what
it holds after reading the SDC, the derate proof and, per Estrel cell type, the slack at its
data pins and through its outputs, with the worst paths into and out of each type.

## Double-height rows
- `initialize_floorplan -site unithd -additional_sites {estrel_dbl}` makes, over the same core,
  the unithd rows (N/FS alternating) and estrel_dbl rows every 5.44 um, also alternating N/FS,
  all starting on even hd rows, i.e. on VGND rails. The core starts on an even row and its
  height is a multiple of 5.44 um, so no `-row_parity` is needed (`-row_parity` changes the
  number of rows; `-flip_sites estrel_dbl` only makes the first dbl row FS).
- The cell's rails are VGND|VPWR|VGND, the same after an X mirror, so N and FS dbl rows are both
  correct. The detailed placer uses FS rows only if the MACRO says `SYMMETRY X Y`; with
  `SYMMETRY Y` the cells go into every other dbl row only.
- `tapcell` puts kit taps into the unithd rows only; a double cell is tapped by the hd rows' taps.
- `pdngen -followpins` takes an estrel_dbl row for a single-height row (VGND bottom, VPWR top,
  swapped in FS rows) and draws VPWR on rails that are VGND in the hd rows: a VPWR/VGND short
  that only LVS shows. The script removes the estrel_dbl rows for `pdngen` and re-creates them
  unchanged afterwards. Vertical met4 straps then tie all rails into one VPWR and one VGND.
- Magic's GDS writer adds implant patches between subcells in the parent; they made an nsdm.1
  sliver in KLayout. `cif *hier write disable` / `cif *array write disable` turn that off.

## Notes
- Magic warns, extracting esmaj3tspc_1, `Label "VGND" attached to more than one unconnected node`:
  the cell's two VGND rails (y=0 and y=5.44) are not joined inside the cell. In the block the
  PDN straps join them and LVS matches; a standalone LVS of the cell must treat them as one pin.
- For the LVS netlist `estrel.signoff.extract` runs `extract no all` before `extract all`:
  Magic then computes no capacitances, which the LVS netlist leaves out anyway (its text is
  the same either way).
