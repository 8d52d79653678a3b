# The Estrel block

`vote_pipeline.v`: three WIDTH-bit kit-flip-flop registers (a, b, c), one Estrel majority cell per
bit voting and registering the three copies, and a kit-cell disagreement flag (`err`). The voters
are named in two lines at the top of the file and nowhere else:

```verilog
`define EVEN_VOTER esmaj3tspc_1
`define ODD_VOTER esmaj3sa_1
```

so the even bits take `EVEN_VOTER` (esmaj3tspc_1) and the odd bits `ODD_VOTER` (esmaj3sa_1),
WIDTH=8: 4 + 4. A voter named there that is neither a kit cell nor in `estrel.cells.library()`
stops the flow at once. Yosys only elaborates the file (hierarchy, flatten; no technology
mapping), with the Estrel cells' ports from `lib/estrel.v` (`read_verilog -lib`) and the kit
cells' from black boxes in the file: every instance is written by hand. The default is the
spec's size, WIDTH=8 (8 voters, 25 kit flip-flops, 57 cells).

Run: `make block` (or `python -m estrel.build block`, or `estrel.block.flow.run_block(workdir)`;
`run_block(workdir, verilog=path)` runs another variant of the Verilog with the same top and
WIDTH). Outputs stay in `build/block/` (never committed); `result.json` holds the figures. About
20 s on 2 threads.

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
- **Damaged copy** (`tests/test_block.py`): the first two voters of the routed netlist exchange
  the nets on their first data pin (read from STA's per-cell pins) in the LVS reference; netgen
  must report a mismatch.

| step | tool | where |
|---|---|---|
| elaborate; Estrel cells of the netlist; their views | `yosys -q -p ...` | `flow.elaborate`, `flow.estrel_cells`, `flow.cell_views` |
| floorplan, taps, PDN, place, route, RCX, fill, DEF/Verilog | `openroad -exit -no_init -threads 2` | `floorplan_place_route.tcl` |
| DEF + kit GDS + cell GDS -> GDS | Magic | `merge_gds.tcl` |
| DRC drc(full) (flattened), then LVS extraction | Magic | `estrel.signoff.drc.magic_drc`, `estrel.signoff.extract.extract` |
| DRC feol/beol/offgrid, beside Magic | KLayout kit deck | `estrel.signoff.drc.klayout_drc` |
| LVS reference | kit CDL + our CDL via `estrel.signoff.lvs.cdl_to_spice`, routed `.pg.v` -> SPICE | `flow.lvs_reference` |
| LVS | netgen, JSON + report + pin lists | `estrel.signoff.lvs.netgen_lvs` |
| STA | `sta -no_init -exit`, ideal clock, SPEF | `sta.tcl` -> `sta.rpt` |

STA reports the worst setup/hold slack overall and, per Estrel cell type, at its data pins and
through its outputs, with the worst paths into and out of each type.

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
