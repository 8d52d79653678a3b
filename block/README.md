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
cells' from black boxes in the file: every instance is written by hand. The default is the
spec's size, WIDTH=8 (8 voters, 25 kit flip-flops, 57 cells).

Run: `make block` (or `python -m estrel.build block`, or `estrel.block.flow.run_block(workdir)`;
`run_block(workdir, verilog=path)` runs another variant of the Verilog with the same top and
WIDTH; `run_block(workdir, signoff=...)` times with other constraints than the spec's).
Outputs stay in `build/block/` (never committed); `result.json` holds the figures. About
15-20 s on 2 threads.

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
  (arrivals are 32-bit floats: about 2e-16 s at 3 ns); `BlockResult.derate_differences` must
  be empty. Seen: setup path regb_0/Q -> regerr/D, 19 stages (9 cell), 3.0518 ns derated vs
  2.9065 ns plain (x1.0500000), worst stage deviation 2e-16 s; hold path regc_7/Q ->
  regerr/D, 5 stages (2 cell), 0.5253 vs 0.5530 ns (x0.9500000).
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

With the spec's constraints (WIDTH=8): setup WNS 1.743 ns (critical path regb_0/Q -> 9 kit
gates -> regerr/D, data arrival 3.052 ns derated; the block meets 3.26 ns), hold WNS 0.164 ns,
0 violators of each kind.

Checks in `tests/test_block.py`:

| check | compares | tolerance |
|---|---|---|
| constants = spec | SPEC.md's table (`../shared/SPEC.md`) parsed, units to ns/pF, against every field of `SPEC_SIGNOFF` (a field the parse lacks fails too); the nine corner/RC pairs and rules file names, each file in the kit | relative 1e-12 |
| damaged constant | `dataclasses.replace(SPEC_SIGNOFF, period_ns=1000)`: the comparison reports `period_ns` and nothing else | |
| SDC from the constant | the SDC STA read = `sdc_text(SPEC_SIGNOFF, ports of the netlist)` | exact text |
| OpenSTA holds the values | held SDC and getters, value by value and port by port, against the constant | relative 1e-6 |
| derates applied | each stage of the setup and hold paths with vs without derate; whole path | 2 fs per stage, relative 1e-5 whole |
| period below the critical path | STA alone at half the period the block meets (1.628 ns): setup WNS < 0 (-1.629 ns), not clean; the held check against the spec names the period | |
| each violator kind | STA alone with max_transition 0.01 ns, max_capacitance 0.0001 pF, max fanout 1, one at a time: that kind > 0 (194, 81, 24 seen), the others 0, slack met, not clean; the real run has 0 of each | count |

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
  core is at least twice the widest cell wide. With the tspc cell alone (WIDTH=8): cell area
  931 um2, core 51.98 x 54.40 um, die 63.02 x 65.28 um. Tried once with a stand-in for the odd
  voters as wide as the sa cell is expected to be (esmaj3tspc_1's layout stretched to 23 sites,
  10.58 um, its pins renamed I0 I1 I2 CK Z so that no name was shared): cell area 1041 um2, core
  54.74 x 59.84 um, die 65.78 x 70.72 um, router/Magic/KLayout DRC 0, LVS match, per-cell STA
  found I0..I2 as data pins, the swapped-input damage was caught across the two cell types.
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
| `properties` empty | device properties (W, L, ...) layout vs schematic | netgen's own (1% cutoff in the kit setup) |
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
- Most of the 12.5 s DRC/extract step is the extraction: `estrel.signoff.extract` computes
  capacitances even for the LVS netlist. With `extract no all` before `extract all` the same
  LVS netlist (identical text) comes out in 0.8 s instead of 12 s.
