"""The routed block on the real Estrel cells: P&R with double-height rows, merged GDS clean in
the router, Magic and KLayout DRC, LVS match, STA slack per cell type.

One flow run (~20 s on 2 cores, WIDTH=8) is shared by the tests of this module; outputs go to
build/block/. The Estrel cells are those block/vote_pipeline.v instantiates (read from the
elaborated netlist); their GDS is written from source; LEF, CDL and Liberty are the committed
views. No test names a cell or a pin: they come from the netlist, estrel.cells and the Liberty.
"""
from __future__ import annotations

import math
import re
import shutil

import pytest

from estrel import kit
from estrel.block import flow
from estrel.cells import library
from estrel.signoff.lvs import netgen_lvs

@pytest.fixture(scope="module")
def block():
    work = flow.REPO / "build" / "block"
    shutil.rmtree(work, ignore_errors=True)
    return flow.run_block(work, width=8)


def test_cells_come_from_the_netlist(block):
    """The Estrel cells are the library cells the elaborated netlist instantiates, one voter
    per bit; the netlist holds no master that is neither a kit nor a library cell."""
    names = {c.name for c in library()}
    masters = [m for m, _, _ in flow.netlist_instances(block.files["netlist"])]
    want = {}
    for m in masters:
        assert m in names or m.startswith(flow.KIT_PREFIX), m
        if m in names:
            want[m] = want.get(m, 0) + 1
    assert block.estrel_instances == want
    assert sum(want.values()) == block.width == 8


def test_real_cell_views_are_used(block):
    """LEF, GDS and CDL are the generated ones, and the merged GDS holds our cells, not kit parts."""
    cells = list(block.estrel_instances)
    assert block.views["lef"] == str(flow.LEF)
    assert block.views["gds"] == [str(block.workdir / "gds" / f"{c}.gds") for c in cells]
    assert block.views["cdl"] == [str(flow.cdl_path(c)) for c in cells]
    ref = block.files["lvs_ref"].read_text()
    lay = block.files["layout_spice"].read_text()
    for c in cells:
        sub = re.search(rf"^\.subckt {c} .*?^\.ends", ref, re.M | re.S | re.I).group(0)
        assert "sky130_fd_sc_hd__" not in sub  # transistors, not kit cells
        assert re.search(rf"^\.subckt {c}\b", lay, re.M | re.I)


def test_sta_reads_the_committed_liberty(block):
    assert block.views["lib"] == str(flow.LIBERTY)


def test_drc_is_zero(block):
    assert block.route_drc == 0
    assert block.drc_magic == 0, block.drc_magic_why
    assert block.drc_klayout == 0, block.drc_klayout_why


def test_lvs_matches(block):
    assert block.lvs_match, block.lvs_notes
    assert block.lvs_devices > 0


def test_sta_reports_finite_slack(block):
    assert math.isfinite(block.wns_max) and math.isfinite(block.wns_min)
    assert block.wns_max >= 0 and block.wns_min >= 0
    rpt = block.files["sta"].read_text()
    assert "slack (MET)" in rpt


def test_sta_per_cell_type(block):
    """Each Estrel cell type: its data pins found in the Liberty (inputs but the clock) are the
    library table's inputs, worst setup/hold slack at them >= 0, paths in and out reported."""
    rpt = block.files["sta"].read_text()
    assert set(block.cell_timing) == set(block.estrel_instances)
    for c, t in block.cell_timing.items():
        cell = next(x for x in library() if x.name == c)
        assert t["instances"] == block.estrel_instances[c]
        assert t["data"] == list(cell.inputs) and len(t["clock"]) == 1 and t["out"]
        for k in ("setup", "hold", "out_setup", "out_hold"):
            assert math.isfinite(t[k]) and t[k] >= 0, (c, k, t)
        sec = rpt[rpt.index(f"==== {c} "):]
        # the worst setup path ends at a data pin of this cell type: "v vote_2/B (<cell>)"
        assert re.search(r"\S+/(" + "|".join(t["data"]) + rf") \({c}\)\n\s+\S+\s+data arrival time", sec), c
    assert block.estrel_setup == min(t["setup"] for t in block.cell_timing.values())
    assert block.estrel_hold == min(t["hold"] for t in block.cell_timing.values())


def test_estrel_cells_sit_on_double_rows(block):
    assert block.dbl_row_instances == block.estrel_instances
    assert block.off_dbl_rows == []
    assert block.estrel_on_dbl_rows


def test_floorplan_fits_the_widest_cell(block):
    fp = block.floorplan
    assert fp["core"][0] >= 2 * fp["widest"]
    assert fp["cell_area"] / (fp["core"][0] * fp["core"][1]) <= fp["util"] + 1e-9


def test_rails_alternate_vgnd_vpwr(block):
    """pdngen must not put VPWR on a rail that the hd rows need as VGND (the dbl-row trap)."""
    assert flow.rails_alternate(block.rails), block.rails
    assert block.clean


def swap_first_inputs(pg_text: str, a: tuple[str, str], b: tuple[str, str], pin_a: str, pin_b: str) -> str:
    """Exchange the nets on pin_a of instance a and pin_b of instance b ((master, name) each)
    in an OpenROAD Verilog netlist."""
    def inst_re(master, inst):
        return re.compile(rf"^(\s*{re.escape(master)}\s+{re.escape(inst)}\s*\()(.*?)(\);)", re.M | re.S)

    def net_of(master, inst, pin):
        body = inst_re(master, inst).search(pg_text).group(2)
        return re.search(rf"\.{pin}\(([^()]*)\)", body).group(1)

    na, nb = net_of(*a, pin_a), net_of(*b, pin_b)
    assert na != nb
    out = pg_text
    for (master, inst), pin, new in ((a, pin_a, nb), (b, pin_b, na)):
        out = inst_re(master, inst).sub(
            lambda m: m.group(1) + re.sub(rf"\.{pin}\([^()]*\)", f".{pin}({new})", m.group(2)) + m.group(3),
            out, count=1)
    return out


def test_lvs_catches_swapped_voter_inputs(block, tmp_path):
    """Damaged reference: the first two voters of the netlist (different cell types once the
    block mixes them) exchange the nets on their first data pin (no P&R re-run)."""
    pg_file = block.workdir / f"{flow.TOP}.pg.v"
    voters = [(m, i) for m, i, _ in flow.netlist_instances(pg_file) if m in block.estrel_instances]
    a, b = sorted(voters, key=lambda v: v[1])[:2]
    pin_a, pin_b = block.cell_timing[a[0]]["data"][0], block.cell_timing[b[0]]["data"][0]
    pg = pg_file.read_text()
    bad = swap_first_inputs(pg, a, b, pin_a, pin_b)
    assert bad != pg
    (tmp_path / "bad.pg.v").write_text(bad)
    sch = flow.lvs_reference(tmp_path, tmp_path / "bad.pg.v", [flow.REPO / p for p in block.views["cdl"]],
                             tmp_path / "bad.spice")
    res = netgen_lvs(block.files["layout_spice"], flow.TOP, sch, flow.TOP, tmp_path / "lvs")
    assert not res.match and res.reasons


def test_verilog_to_spice_orders_pins_by_cdl(tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module t (a, y, VGND, VPWR);\n input [1:0] a;\n output y;\n inout VGND;\n inout VPWR;\n"
                 " inv u1 (.Y(y), .A(a[1]), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));\nendmodule\n")
    sp = flow.verilog_to_spice(v, {"inv": ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]})
    assert ".SUBCKT t a[1] a[0] y VGND VPWR" in sp
    assert "Xu1 a[1] y VGND VGND VPWR VPWR inv" in sp


def test_rails_alternate_rejects_a_short():
    good = {5440: {"VGND"}, 8160: {"VPWR"}, 10880: {"VGND"}, 13600: {"VPWR"}}
    assert flow.rails_alternate(good)
    assert not flow.rails_alternate({**good, 10880: {"VPWR"}})
    assert not flow.rails_alternate({**good, 8160: {"VPWR", "VGND"}})


def test_unknown_kit_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    kit.pdk_root.cache_clear()
    try:
        with pytest.raises(kit.NoKit, match="nokit"):
            flow.run_block(tmp_path / "w")
    finally:
        kit.pdk_root.cache_clear()


def test_block_refuses_a_liberty_without_the_cell(monkeypatch, tmp_path):
    cells = [library()[0].name]
    lib = tmp_path / "estrel_tt_027C_1v80.lib"
    monkeypatch.setattr(flow, "LIBERTY", lib)
    with pytest.raises(flow.ToolError, match="missing"):
        flow.cell_views(tmp_path, cells)                    # not written
    lib.write_text('library (estrel) {\n  cell ("other_1") { }\n}\n')
    with pytest.raises(flow.ToolError, match="has no cell"):
        flow.cell_views(tmp_path, cells)                    # written, but without our cell


def test_block_refuses_a_lef_without_the_macro(monkeypatch, tmp_path):
    cells = [library()[0].name]
    lef = tmp_path / "estrel.lef"
    lef.write_text(re.sub(rf"^MACRO {cells[0]}$.*?^END {cells[0]}$", "", flow.LEF.read_text(), flags=re.M | re.S))
    monkeypatch.setattr(flow, "LEF", lef)
    with pytest.raises(flow.ToolError, match="no MACRO"):
        flow.cell_views(tmp_path, cells)


def test_block_refuses_pins_no_view_has(tmp_path):
    cell = library()[0]
    with pytest.raises(flow.ToolError, match=r"pins \['NOPIN'\] of the netlist not in its Liberty"):
        flow.cell_views(tmp_path, [cell.name], {cell.name: set(cell.inputs) | {"NOPIN"}})


def test_block_refuses_unknown_cells(tmp_path):
    """A master that is neither a kit cell nor in estrel.cells.library() stops the flow."""
    cell = library()[0]
    v = tmp_path / "t.v"
    v.write_text("module t (a, y);\n input a;\n output y;\n"
                 f" {cell.name} u0 (.{cell.inputs[0]}(a));\n"
                 " sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\n"
                 " nosuchcell_1 u2 (.A(a));\nendmodule\n")
    with pytest.raises(flow.ToolError, match="nosuchcell_1"):
        flow.estrel_cells(v)
    v.write_text(v.read_text().replace(" nosuchcell_1 u2 (.A(a));\n", ""))
    assert flow.estrel_cells(v) == {cell.name: {"instances": 1, "pins": {cell.inputs[0]}}}
    with pytest.raises(flow.ToolError, match="not in estrel.cells.library"):
        flow.cell_views(tmp_path, ["nosuchcell_1"])


def test_check_dbl_rows_counts_and_finds_strays(tmp_path):
    cell = library()[0].name
    d = tmp_path / "t.def"
    d.write_text("ROW R0 unithd 0 0 N DO 20 BY 1 STEP 460 0 ;\n"
                 "ROW R1 estrel_dbl 0 0 N DO 20 BY 1 STEP 460 0 ;\n"
                 "COMPONENTS 3 ;\n"
                 f"    - v0 {cell} + PLACED ( 920 0 ) N ;\n"
                 f"    - v1 {cell} + PLACED ( 920 2720 ) FS ;\n"
                 "    - k0 sky130_fd_sc_hd__inv_1 + PLACED ( 0 2720 ) FS ;\n"
                 "END COMPONENTS\n")
    assert flow.check_dbl_rows(d) == ({cell: 1}, ["v1"])
