"""The routed block on the real Estrel cells: P&R with double-height rows, merged GDS clean in
the router, Magic and KLayout DRC, LVS match (every circuit pair netgen compares), STA with the
SDC written from SPEC.md "Block sign-off" (estrel.block.constraints), slack per cell type.

One flow run (WIDTH=8) is shared by the tests of this module; outputs go to build/block/.
STA alone is re-run on that run's routed files for the damaged constraints. The block report
made from that run is compared with the committed reports/block.md, and block/README.md may
state no figure of a run but by quoting that report (estrel.block.report). The Estrel cells are those block/vote_pipeline.v instantiates (read from
the elaborated netlist); their GDS is written from source; LEF, CDL and Liberty are the
committed views. No test names a cell or a pin: they come from the netlist, estrel.cells and
the Liberty. The spec is ../shared/SPEC.md beside the repository.
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from estrel import kit
from estrel.block import constraints, flow, netlist, report, sta
from estrel.cells import library
from damage import change_cdl_w
from estrel.signoff.lvs import lvs_reasons, netgen_lvs
from estrel.views.cost import run_line

SPEC_MD = flow.REPO.parent / "shared" / "SPEC.md"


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
    """Every circuit pair netgen compared matches: each kit cell and each Estrel cell of the
    netlist as a subcircuit, then the top."""
    assert block.lvs_match, block.lvs_notes
    assert block.lvs_devices > 0
    masters = {m for m, _, _ in flow.netlist_instances(block.workdir / f"{flow.TOP}.pg.v")}
    assert masters <= set(block.lvs_circuits), (masters, block.lvs_circuits)
    assert block.lvs_circuits[-1] == flow.TOP


def test_sta_reports_finite_slack(block):
    """With the spec's constraints: setup and hold worst slack >= the pass mark (0), and no
    slew, capacitance or fanout violator."""
    assert math.isfinite(block.wns_max) and math.isfinite(block.wns_min)
    assert block.signoff == constraints.SPEC_SIGNOFF
    assert block.wns_max >= block.signoff.min_slack_ns and block.wns_min >= block.signoff.min_slack_ns
    assert block.violators == {k: 0 for k in sta.VIOLATOR_KINDS}
    assert block.timing_clean
    rpt = block.files["sta"].read_text()
    assert "slack (MET)" in rpt and "VIOLATED" not in rpt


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
        # a name with brackets is written as a Verilog escaped identifier: \name followed by a space
        return re.compile(rf"^(\s*{re.escape(master)}\s+\\?{re.escape(inst)}\s*\()(.*?)(\);)",
                          re.M | re.S)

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
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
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


# ------------------------------------------------------------------ constraints against SPEC.md
UNITS = {"ns": 1.0, "ps": 1e-3, "pF": 1.0, "fF": 1e-3}   # to the code's ns and pF


def spec_block_rows(text: str) -> dict[str, str]:
    """{item: value} of SPEC.md's "Block sign-off" table."""
    sec = text[text.index("## Block sign-off"):]
    sec = sec[:sec.index("\n## ", 1)]
    rows = {}
    for ln in sec.splitlines():
        m = re.fullmatch(r"\|\s*(.+?)\s*\|\s*(.+?)\s*\|\s*", ln)
        if m and m.group(1) != "item" and set(m.group(1)) != {"-"}:
            rows[m.group(1)] = m.group(2)
    return rows


def _quantity(text: str, before: str) -> float:
    """The number with a unit that follows ``before`` (regex) in ``text``, in ns or pF."""
    m = re.search(before + r"\s*(-?[\d.]+)\s*(ns|ps|pF|fF)\b", text)
    assert m, (before, text)
    return float(m.group(1)) * UNITS[m.group(2)]


def spec_values(rows: dict[str, str]) -> dict:
    """The table as values named like BlockSignoff's fields (corners as a set of
    (process, temperature, rc), rc_rules as {rc: path under $PDK_ROOT})."""
    clock, unc, io = rows["clock"], rows["clock uncertainty"], rows["input and output delay"]
    limits, corners, passmark = rows["limits"], rows["corners and RC"], rows["pass mark"]
    clock_port = re.fullmatch(r"`(\w+)`,.*", clock).group(1)
    assert "every data input and output" in io and f"relative to `{clock_port}`" in io, io
    assert "every data input" in rows["input transition"] and "every output" in rows["output load"]
    assert rows["derates (on-chip variation)"].startswith("cell and net delays:")
    derate = {k: float(re.search(rf"\b{k}\s+([\d.]+)", rows["derates (on-chip variation)"]).group(1))
              for k in ("late", "early")}
    assert "max_capacitance as each Liberty pin" in limits and "no violator" in limits, limits
    triples = re.findall(r"(\w+) \(([^)]*?)\s*C\) with (\w+) RC", corners)
    rules = re.search(r"`\$PDK_ROOT/(\S+)\{([\w,]+)\}(\S*)`", corners)
    m = re.fullmatch(r"setup and hold worst slack >= (-?[\d.]+) at every corner;.*", passmark)
    assert m, passmark
    return {
        "clock_port": clock_port,
        "period_ns": _quantity(clock, r"period"),
        "clock_ideal": "ideal" in clock,
        "clock_transition_ns": _quantity(clock, r"transition"),
        "uncertainty_setup_ns": _quantity(unc, r"setup"),
        "uncertainty_hold_ns": _quantity(unc, r"hold"),
        "input_delay_ns": _quantity(io, r"^"),
        "output_delay_ns": _quantity(io, r"^"),
        "input_transition_ns": _quantity(rows["input transition"], r"^"),
        "output_load_pf": _quantity(rows["output load"], r"^"),
        "derate_late": derate["late"],
        "derate_early": derate["early"],
        "max_transition_ns": _quantity(limits, r"max_transition"),
        "max_capacitance_pf": None,
        "max_fanout": int(re.search(r"max fanout (\d+)", limits).group(1)),
        "max_violators": 0,
        "min_slack_ns": float(m.group(1)),
        "corners": {(p, float(t), rc) for p, temps, rc in triples for t in temps.split(",")},
        "rc_rules": {rc: f"{rules.group(1)}{rc}{rules.group(3)}" for rc in rules.group(2).split(",")},
    }


def spec_differences(spec: dict, signoff: constraints.BlockSignoff) -> list[str]:
    """Every field of ``signoff`` that differs from the spec's value (and every field the
    comparison would leave out, so a new field cannot go unchecked)."""
    fields = [f.name for f in dataclasses.fields(signoff)]
    out = [f"{k}: in one place only" for k in sorted(set(spec) ^ set(fields))]
    for k in fields:
        if k not in spec:
            continue
        have, want = getattr(signoff, k), spec[k]
        if k == "corners":
            have = {(c.process, c.temperature_c, c.rc) for c in have}
        elif k == "rc_rules":
            have = {rc: have.format(rc=rc) for rc in want}
        if isinstance(want, float) and isinstance(have, (int, float)) and not isinstance(have, bool):
            same = math.isclose(have, want, rel_tol=1e-12)
        else:
            same = have == want
        if not same:
            out.append(f"{k}: code {have!r}, SPEC.md {want!r}")
    return out


@pytest.fixture(scope="module")
def spec():
    assert SPEC_MD.is_file(), f"no spec at {SPEC_MD}: ../shared must lie beside the repository"
    return spec_values(spec_block_rows(SPEC_MD.read_text()))


def test_signoff_constants_are_the_spec_table(spec):
    """Every value of SPEC.md's "Block sign-off" table equals the one place in the code,
    estrel.block.constraints.SPEC_SIGNOFF, and the code holds no value the table lacks."""
    assert len(spec["corners"]) == 9
    assert spec_differences(spec, constraints.SPEC_SIGNOFF) == []


def test_corner_table_is_the_spec(spec):
    """The nine corners: process, temperature, RC rules file, each file in the kit; the corner
    run now (tt 27 C) extracts with the nom rules."""
    table = constraints.SPEC_SIGNOFF.corner_table()
    want = {(p, t, kit.pdk_root() / spec["rc_rules"][rc]) for p, t, rc in spec["corners"]}
    assert {(p, t, f) for p, t, f in table.values()} == want
    assert len(table) == 9 and all(f.is_file() for _, _, f in table.values())
    assert [f.name for f in sorted({f for _, _, f in table.values()})] == [
        f"rules.openrcx.sky130A.{rc}.calibre" for rc in ("max", "min", "nom")]
    assert (constraints.RUN_CORNER.process, constraints.RUN_CORNER.temperature_c) == ("tt", 27.0)
    assert table[constraints.RUN_CORNER.name][2].name == "rules.openrcx.sky130A.nom.calibre"


def test_spec_comparison_catches_a_changed_period(spec):
    """Damaged copy: the block period set to 1000 ns in a copy of the constant."""
    bad = dataclasses.replace(constraints.SPEC_SIGNOFF, period_ns=1000.0)
    diffs = spec_differences(spec, bad)
    assert len(diffs) == 1 and diffs[0].startswith("period_ns:"), diffs
    moved = dataclasses.replace(constraints.SPEC_SIGNOFF, corners=constraints.SPEC_SIGNOFF.corners[:-1]
                                + (constraints.Corner("ff", 125.0, "nom"),))
    assert [d.split(":")[0] for d in spec_differences(spec, moved)] == ["corners"]


def test_openrcx_uses_the_corner_table(block):
    assert block.rcx_rules == str(block.signoff.rc_rules_file(constraints.RUN_CORNER))
    assert "ESTREL rcx_rules " + block.rcx_rules in (block.workdir / "openroad.log").read_text()


# ------------------------------------------------------------------ the SDC and what OpenSTA holds
def test_sdc_is_written_from_the_constant(block):
    """The SDC STA read is the one written from SPEC_SIGNOFF on the ports of the netlist STA
    times: data inputs (inputs but the clock) and outputs; the supplies get nothing."""
    s = constraints.SPEC_SIGNOFF
    ports = netlist.module_ports(block.files["sta_verilog"])
    data_in = [p for p, d in ports.items() if d == "input" and p != s.clock_port]
    outs = [p for p, d in ports.items() if d == "output"]
    assert data_in and outs and s.clock_port in ports
    assert block.files["sdc"].read_text() == constraints.sdc_text(s, data_in, outs, flow.TOP)


def test_sta_holds_the_spec_values(block):
    """After read_sdc, OpenSTA holds (its written-back SDC and its getters in s and F) exactly
    the spec's values: period, clock transition, uncertainty, IO delays, input transition,
    output load, derates, max_transition, max_fanout, and no max_capacitance of its own."""
    s = constraints.SPEC_SIGNOFF
    held = sta.read_held_sdc(block.files["held_sdc"])
    getters = sta.read_sta_held(block.workdir / "sta.log")
    assert block.sta_held_differences == []
    assert sta.held_differences(s, held, getters) == []
    # and value by value, against the constant directly
    ports = netlist.module_ports(block.files["sta_verilog"])
    opensta_dir = {"input": "input", "output": "output", "inout": "bidirect"}
    assert getters["port_direction"] == {p: opensta_dir[d] for p, d in ports.items()}
    data_in = {p for p, d in ports.items() if d == "input" and p != s.clock_port}
    outs = {p for p, d in ports.items() if d == "output"}
    approx = pytest.approx
    assert held["clocks"] == {s.clock_port: approx(s.period_ns)}
    assert held["clock_sources"] == {s.clock_port: [s.clock_port]} and held["propagated"] == []
    clk = getters["clocks"][s.clock_port]
    assert clk["period_ns"] == approx(s.period_ns) and not clk["propagated"]
    assert [v for k, v in clk.items() if k.startswith("transition_")] == [approx(s.clock_transition_ns)] * 4
    assert held["clock_transition"] == {s.clock_port: approx(s.clock_transition_ns)}
    assert held["uncertainty"] == {"setup": approx(s.uncertainty_setup_ns), "hold": approx(s.uncertainty_hold_ns)}
    assert held["input_delay"] == {p: approx(s.input_delay_ns) for p in data_in}
    assert held["output_delay"] == {p: approx(s.output_delay_ns) for p in outs}
    assert held["input_transition"] == {p: approx(s.input_transition_ns) for p in data_in}
    assert held["load"] == {p: approx(s.output_load_pf) for p in outs}
    assert {p: v for p, v in getters["port_load_pf"].items() if v} == {p: approx(s.output_load_pf) for p in outs}
    assert held["derate"] == {"cell_delay late": approx(s.derate_late), "net_delay late": approx(s.derate_late),
                              "cell_delay early": approx(s.derate_early), "net_delay early": approx(s.derate_early)}
    assert held["limits"] == {"max_transition": approx(s.max_transition_ns), "max_fanout": approx(s.max_fanout)}
    assert held["other"] == []


def test_sta_applies_the_derates(block):
    """The same path with and without the derates: every stage (cell arcs and net arcs) of the
    setup path x late, of the hold path x early; the whole path too."""
    s = block.signoff
    paths = sta.read_derate_paths(block.workdir / "sta.log")
    assert block.derate_differences == []
    for mm, factor in (("max", s.derate_late), ("min", s.derate_early)):
        pts = paths[mm]
        assert [p["pin"] for p in pts] == [p["plain_pin"] for p in pts]
        stages = sta.derate_stages(pts)
        assert {st["arc"] for st in stages} == {"cell", "net"}, (mm, stages)
        for st in stages:
            assert abs(st["derated_s"] - factor * st["plain_s"]) <= sta.DERATE_ABS_TOL_S, (mm, st)
        cell = [st for st in stages if st["arc"] == "cell"]
        ratio = sum(st["derated_s"] for st in cell) / sum(st["plain_s"] for st in cell)
        assert ratio == pytest.approx(factor, rel=1e-5)
        whole = (pts[-1]["derated_s"] - pts[0]["derated_s"]) / (pts[-1]["plain_s"] - pts[0]["plain_s"])
        assert whole == pytest.approx(factor, rel=1e-5)
    # the check itself: a path whose stages did not scale is reported
    flat = {mm: [dict(p, derated_s=p["plain_s"]) for p in pts] for mm, pts in paths.items()}
    assert any(d.startswith("max: cell arc") for d in sta.derate_differences(s, flat))
    assert any(d.startswith("min: net arc") for d in sta.derate_differences(s, flat))


@pytest.mark.parametrize("shift,caught", [(1.1, True), (0.9, False), (-1.1, True), (-0.9, False)])
def test_derate_tolerance_at_its_limit(block, shift, caught):
    """The last point of the setup path moved later or earlier by 1.1 x / 0.9 x the 2 fs per
    stage allowed: its stage is reported / not."""
    paths = sta.read_derate_paths(block.workdir / "sta.log")
    moved = [*paths["max"][:-1], dict(paths["max"][-1], derated_s=paths["max"][-1]["derated_s"]
                                      + shift * sta.DERATE_ABS_TOL_S)]
    assert bool(sta.derate_differences(block.signoff, {**paths, "max": moved})) is caught


@pytest.mark.parametrize("factor,caught", [(1 + 1.1 * sta.HELD_REL_TOL, True), (1 + 0.9 * sta.HELD_REL_TOL, False),
                                           (1 - 1.1 * sta.HELD_REL_TOL, True), (1 - 0.9 * sta.HELD_REL_TOL, False)])
def test_held_tolerance_at_its_limit(block, factor, caught):
    """What OpenSTA holds with the period off (up or down) by 1.1 x / 0.9 x the relative
    tolerance: reported / not."""
    s = block.signoff
    held = sta.read_held_sdc(block.files["held_sdc"])
    getters = sta.read_sta_held(block.workdir / "sta.log")
    held["clocks"] = {c: p * factor for c, p in held["clocks"].items()}
    assert bool(sta.held_differences(s, held, getters)) is caught


def _sta_again(block, work: Path, signoff) -> tuple[sta.StaResult, flow.BlockResult]:
    """STA alone on the routed block's files with other constraints, and a copy of the block
    result carrying its figures."""
    timed = sta.run_sta(work, block.files["sta_verilog"], block.files["spef"], block.estrel_instances,
                        flow.sta_libs(), signoff)
    return timed, flow.apply_sta(dataclasses.replace(block, files=dict(block.files)), timed)


@pytest.mark.parametrize("margin_ns,clean", [(-0.005, False), (0.005, True)])
def test_slack_pass_mark_at_its_limit(block, tmp_path, margin_ns, clean):
    """The period 5 ps below / above the shortest one the block meets (spec period minus
    setup WNS): setup WNS just below / above 0, not clean / clean."""
    s = block.signoff
    meets = s.period_ns - block.wns_max
    timed, res = _sta_again(block, tmp_path / f"sta_{margin_ns}", dataclasses.replace(
        s, period_ns=round(meets + margin_ns, 4)))
    assert (timed.wns_max >= 0) is clean and abs(timed.wns_max - margin_ns) < 0.002, timed.wns_max
    assert res.timing_clean is clean


def test_period_below_the_critical_path_fails(block, tmp_path):
    """STA alone with the period at half of the shortest one the block meets (spec period minus
    setup WNS): negative setup slack, a result that is not clean; OpenSTA held that period,
    which the held-values check against the spec reports."""
    s = block.signoff
    meets = s.period_ns - block.wns_max
    short = dataclasses.replace(s, period_ns=round(meets / 2, 3))
    timed, res = _sta_again(block, tmp_path / "sta_short", short)
    assert timed.wns_max < 0 and timed.tns_max < 0, timed.wns_max
    assert timed.held_differences == [] and timed.violators == {k: 0 for k in sta.VIOLATOR_KINDS}
    assert not res.timing_clean and not res.clean
    diffs = sta.held_differences(constraints.SPEC_SIGNOFF, timed.held, timed.getters)
    assert any(d.startswith("held SDC clocks: clk:") for d in diffs), diffs
    assert any(d.startswith("OpenSTA clock clk period_ns:") for d in diffs), diffs


@pytest.mark.parametrize("kind, tight", [
    ("max_slew", {"max_transition_ns": 0.01}),
    ("max_capacitance", {"max_capacitance_pf": 0.0001}),
    ("max_fanout", {"max_fanout": 1}),
])
def test_each_violator_kind_fails(block, tmp_path, kind, tight):
    """One limit made tight: that kind of violator appears (the others stay at zero, the slack
    stays met) and the result is not clean; the real run has none of any kind."""
    assert block.violators[kind] == 0
    timed, res = _sta_again(block, tmp_path / kind, dataclasses.replace(block.signoff, **tight))
    assert timed.violators[kind] > 0, timed.violators
    assert all(n == 0 for k, n in timed.violators.items() if k != kind), timed.violators
    assert timed.wns_max >= 0 and timed.wns_min >= 0 and timed.held_differences == []
    assert not res.timing_clean and not res.clean
    assert "(VIOLATED)" in timed.report.read_text()


# ------------------------------------------------------------------ LVS: every circuit pair
def test_block_lvs_catches_a_changed_w_inside_a_cell(block, tmp_path):
    """Damaged copy: one transistor's W of an Estrel cell's committed CDL doubled. netgen still
    prints "Circuits match uniquely." for the top; the judge must fail on the cell's
    subcircuit, naming it and the property error."""
    cell = next(iter(block.estrel_instances))
    bad = change_cdl_w(flow.cdl_path(cell), tmp_path / "cdl" / f"{cell}.cdl")
    assert bad.read_text() != flow.cdl_path(cell).read_text()
    cdls = [bad if Path(p).stem == cell else Path(p) for p in block.views["cdl"]]
    sch = flow.lvs_reference(tmp_path, block.workdir / f"{flow.TOP}.pg.v", cdls, tmp_path / "bad.spice")
    res = netgen_lvs(block.files["layout_spice"], flow.TOP, sch, flow.TOP, tmp_path / "lvs")
    assert "Circuits match uniquely." in res.report.read_text()
    assert not res.match
    assert any(r.startswith(f"{cell}: ") and "property errors" in r and " w " in r for r in res.reasons), res.reasons
    assert "property errors" in res.reasons and f"property errors in {cell}" in res.reasons
    assert block.lvs_match, block.lvs_notes


def test_lvs_judge_reads_the_block_report(block):
    """The block's real JSON and report give no reason; the same report ending with netgen's
    list of cells with property errors (the only sign of them in the text of a hierarchical
    run) is a mismatch.  Each term of each circuit pair's JSON entry, failing alone:
    test_gate_inputs::test_lvs_one_term_of_one_circuit_pair_fails."""
    entries = json.loads(block.files["lvs_json"].read_text())
    text = block.files["lvs"].read_text()
    assert lvs_reasons(entries, text, flow.TOP, flow.TOP) == []
    cell = next(iter(block.estrel_instances))
    assert "property errors" in lvs_reasons(entries, text + "\nThe following cells had property errors:\n "
                                            + cell + "\n", flow.TOP, flow.TOP)


# ------------------------------------------------------------------ the block report
# reports/block.md: made by `make block` from its run; made again here from CI's run and
# compared with the committed file like every other committed view (estrel.block.report).
def test_committed_report_is_this_run(block):
    """The report made from this run's result equals the committed reports/block.md, line by
    line, the run line left out (words equal, integers exact, other numbers within 1 % or one
    unit of their last printed digit); the committed one names its run."""
    made = block.workdir / "report" / report.BLOCK_REPORT.name
    made.parent.mkdir(parents=True, exist_ok=True)
    made.write_text(report.block_report(block, run_line(["python -m pytest tests/test_block.py"])))
    assert report.report_differences(report.BLOCK_REPORT, made) == []


def _row(text: str, label: str) -> str:
    row = next((ln for ln in text.splitlines() if ln.startswith(f"| {label} |")), None)
    assert row, f"{report.BLOCK_REPORT}: no row {label!r}"
    return row


def _committed_and_copy(tmp_path: Path, damage=None) -> list[str]:
    """report_differences of a copy of the committed report, damaged by ``damage`` (text ->
    text; None: the copy left whole), against the committed report as made again."""
    good = report.BLOCK_REPORT.read_text()
    bad = tmp_path / "committed" / report.BLOCK_REPORT.name
    bad.parent.mkdir(exist_ok=True)
    bad.unlink(missing_ok=True)
    if damage is not None:
        bad.write_text(damage(good))
    return report.report_differences(bad, report.BLOCK_REPORT)


def _run_line(text: str) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith("Made by"))


REPORT_DAMAGE = {      # damage: (the committed text -> damaged text, what the fault says)
    "missing": (None, ": missing"),
    "empty": (lambda t: "", "no run line"),
    "cut short": (lambda t: "\n".join(t.splitlines()[:len(t.splitlines()) // 2]) + "\n",
                  "lines committed"),
    "row missing": (lambda t: t.replace(_row(t, "hold TNS") + "\n", ""), "lines committed"),
    "row added": (lambda t: t.replace(_row(t, "hold TNS"), _row(t, "hold TNS") + "\n| hold WNS | 0.1679 ns |"),
                  "lines committed"),
    "figure garbled": (lambda t: t.replace(_row(t, "setup WNS"), _row(t, "setup WNS").replace(".", ",", 1)),
                       "committed '| setup WNS |"),
    "no run line": (lambda t: t.replace(_run_line(t) + "\n", ""), "no run line"),
    "run line without commit": (lambda t: t.replace(_run_line(t), re.sub(r" at commit \S+", "", _run_line(t))),
                                "run line without command, commit"),
    "run line without cores": (lambda t: t.replace(_run_line(t), re.sub(r" on \d+ cores", "", _run_line(t))),
                               "run line without command, commit"),
    "run line of another command": (lambda t: t.replace(_run_line(t), _run_line(t).replace(
        report.COMMAND, "python -m estrel.build library")), "not 'python -m estrel.build block'"),
    "two run lines": (lambda t: t.replace(_run_line(t), _run_line(t) + "\n" + _run_line(t)), "2 run lines"),
}


def test_committed_report_compares_whole():
    assert report.report_differences(report.BLOCK_REPORT, report.BLOCK_REPORT) == []


@pytest.mark.parametrize("damage", list(REPORT_DAMAGE))
def test_committed_report_removed_or_garbled_fails(tmp_path, damage):
    """The committed report missing, empty, cut short, a row removed or added, a figure
    garbled, its run line removed, without commit or cores, of another command or twice:
    each a difference."""
    assert _committed_and_copy(tmp_path, lambda t: t) == []
    change, says = REPORT_DAMAGE[damage]
    found = _committed_and_copy(tmp_path, change)
    assert found and says in found[0], found


@pytest.mark.parametrize("label", ["setup WNS", "arrival at the end, derated", "cell area"])
@pytest.mark.parametrize("shift,caught", [(1.1, True), (0.9, False), (-1.1, True), (-0.9, False)])
def test_committed_report_figure_at_its_tolerance(tmp_path, label, shift, caught):
    """One figure of the committed report moved by 1.1 x / 0.9 x its tolerance (1 % or one
    unit of its last digit), up or down, every other figure whole: that line alone is
    reported / nothing is."""
    from estrel.signoff.committed import number_tolerance
    good = report.BLOCK_REPORT.read_text()
    row = _row(good, label)
    first = re.search(r"(?<=\| )(\d+\.\d+)(?= )", row)
    assert first, row
    x = first.group(1)
    moved = float(x) + shift * number_tolerance(x, 0.0)
    bad_row = row[:first.start()] + f"{moved:.{len(x.split('.')[1])}f}" + row[first.end():]
    found = _committed_and_copy(tmp_path, lambda t: t.replace(row, bad_row))
    if caught:
        line = good.splitlines().index(row)      # 1-based, less the run line left out above it
        assert len(found) == 1 and found[0].startswith(
            f"block.md:{line}: committed {moved:.{len(x.split('.')[1])}f}, regenerated {x} "), found
    else:
        assert found == [], found


def test_committed_report_one_count_off_fails(tmp_path):
    """One count of many (the instances) one more: that line alone; integers are exact."""
    good = report.BLOCK_REPORT.read_text()
    row = _row(good, "instances (taps and fill left out)")
    n = int(re.search(r"\| (\d+) \|$", row).group(1))
    found = _committed_and_copy(tmp_path, lambda t: t.replace(row, row.replace(f"| {n} |", f"| {n + 1} |")))
    assert len(found) == 1 and f"committed {n + 1}, regenerated {n}" in found[0], found


REPORT_GAPS = {
    "no derate path": {"derate_paths": {}},
    "derate path of one point": "max1",
    "no floorplan": {"floorplan": {}},
    "no instance counts": {"instances": {}},
    "setup WNS not read": {"wns_max": float("nan")},
    "hold TNS not read": {"tns_min": float("nan")},
    "Magic DRC not run": {"drc_magic": -1},
    "a violator kind missing": {"violators": {"max_slew": 0, "max_capacitance": 0}},
    "no cell timing": {"cell_timing": {}},
    "no LVS circuit": {"lvs_circuits": []},
}


@pytest.mark.parametrize("gap", list(REPORT_GAPS))
def test_block_report_refuses_a_gap(block, gap):
    """A figure missing from the result: no report (ReportError), never one with a blank; a
    run line without commit or cores is refused too."""
    line = run_line(["python -m pytest tests/test_block.py"])
    assert report.block_report(block, line)
    change = REPORT_GAPS[gap]
    if change == "max1":
        change = {"derate_paths": {**block.derate_paths, "max": block.derate_paths["max"][:1]}}
    with pytest.raises(report.ReportError):
        report.block_report(dataclasses.replace(block, **change), line)
    with pytest.raises(report.ReportError):
        report.block_report(block, re.sub(r" at commit \S+", "", line))
    with pytest.raises(report.ReportError):
        report.block_report(block, re.sub(r" on \d+ cores", "", line))


def test_make_block_writes_the_report_only_when_clean(block, tmp_path, monkeypatch):
    """build_block with the flow's result: clean, the report is written where asked, naming
    `python -m estrel.build block`; not clean, or a figure missing, the report in place
    stays as it was."""
    from estrel import build
    out = tmp_path / "reports" / "block.md"
    run_in = dataclasses.replace(block, workdir=tmp_path / "run", files=dict(block.files))
    monkeypatch.setattr(flow, "run_block", lambda workdir: run_in)
    build.build_block(tmp_path / "run", report=out)
    assert report.run_line_faults(out.read_text()) == []
    assert report.report_differences(out, report.BLOCK_REPORT) == []
    out.write_text("the report of an earlier run\n")
    for bad in ({"drc_klayout": 1}, {"wns_min": -0.001}, {"derate_paths": {}}):
        monkeypatch.setattr(flow, "run_block", lambda workdir, bad=bad: dataclasses.replace(run_in, **bad))
        with pytest.raises((RuntimeError, report.ReportError)):
            build.build_block(tmp_path / "run", report=out)
        assert out.read_text() == "the report of an earlier run\n", bad


# ------------------------------------------------------------------ block/README.md: no figure of a run
BLOCK_README = flow.BLOCK_SRC / "README.md"


def test_block_readme_states_no_figure_of_a_run():
    """Every number with a unit of a measured quantity in block/README.md is a constant of the
    code (SPEC_SIGNOFF, the derate tolerance, the template, the least tap distance) or on a
    row quoted whole from reports/block.md (which names its run)."""
    assert report.doc_figure_faults(BLOCK_README) == []


def _readme_with(tmp_path: Path, extra: str | None) -> Path:
    doc = tmp_path / "README.md"
    if extra is not None:
        doc.write_text(BLOCK_README.read_text() + extra)
    return doc


@pytest.mark.parametrize("extra,faults", [
    ("\nSetup WNS 1.7775 ns at the last run.\n", ["1.7775 ns"]),          # a figure unquoted
    ("\nThe flow took 15-20 s.\n", ["15 s", "20 s"]),                     # a range: each number
    ("\nCore 57.04 x 59.84 um.\n", ["57.04 um", "59.84 um"]),
    ("\nCorners -40/27/150 C.\n", ["150 C"]),                             # one of three
    ("\nRows every 5.44 ns.\n", ["5.44 ns"]),                              # a constant, another unit
    ("\nRows every 5.44000002 um.\n", ["5.44000002 um"]),                  # 3.7e-9 off
    ("\nRows every 5.440000001 um.\n", []),                                # 1.8e-10 off
    ("\nCorners -40/27/125 C, per stage 2 fs, load 0.010 pF, taps 14 um apart.\n", []),
    ("\nSetup at 1.2.3 ns.\n", ["1.2.3 ns"]),                              # no number
])
def test_readme_check_finds_an_unquoted_figure(tmp_path, extra, faults):
    """A copy of block/README.md with one line added: each number with a unit that is no
    constant of the code (in its unit, to 1e-9) is reported, with its line."""
    found = report.doc_figure_faults(_readme_with(tmp_path, extra))
    n = len(BLOCK_README.read_text().splitlines()) + 2
    assert [f.split(":", 2)[2].split(" is no number")[0].split(" names no run")[0].strip()
            for f in found] == faults, found
    assert all(f.startswith(f"README.md:{n}: ") for f in found), found


def test_readme_check_takes_a_row_quoted_whole(tmp_path):
    """A row of reports/block.md quoted whole (as a row, or after '>') passes; the same row
    with one digit changed is a figure of no run."""
    row = _row(report.BLOCK_REPORT.read_text(), "setup WNS")
    assert report.doc_figure_faults(_readme_with(tmp_path, f"\n{row}\n")) == []
    assert report.doc_figure_faults(_readme_with(tmp_path, f"\n> {row}\n")) == []
    wrong = re.sub(r"\d(?= ns)", lambda m: str((int(m.group(0)) + 1) % 10), row, count=1)
    found = report.doc_figure_faults(_readme_with(tmp_path, f"\n{wrong}\n"))
    assert len(found) == 1 and "names no run" in found[0], found


def test_readme_check_without_its_inputs_fails(tmp_path):
    """A missing README, a missing report, a tcl without the tap distance: a fault or an error,
    never a pass."""
    assert report.doc_figure_faults(_readme_with(tmp_path, None)) == [f"{tmp_path / 'README.md'}: missing"]
    found = report.doc_figure_faults(BLOCK_README, tmp_path / "block.md")
    assert found == [f"{tmp_path / 'block.md'}: missing"], found
    tcl = tmp_path / "fpr.tcl"
    tcl.write_text(report.PNR_TCL.read_text().replace("set tap_distance", "set distance"))
    with pytest.raises(ValueError, match="tap_distance"):
        report.tap_distance_um(tcl)
    assert report.tap_distance_um() > 0


def test_instance_counts_read_the_netlists(tmp_path):
    """Inserted, removed and remastered instances come from the two netlists; a flip-flop is
    a master whose Liberty cell has an ff group; a master the Liberty lacks is an error."""
    cell = library()[0].name
    lib = tmp_path / "kit.lib"
    lib.write_text('library (k) {\n  cell ("sky130_fd_sc_hd__ff_1") { ff ("IQ","IQ_N") { } }\n'
                   '  cell ("sky130_fd_sc_hd__inv_1") { pin (A) { } }\n'
                   '  cell ("sky130_fd_sc_hd__buf_1") { pin (A) { } }\n'
                   '  cell ("sky130_fd_sc_hd__inv_2") { pin (A) { } }\n}\n')
    head = "module t (a, y);\n input a;\n output y;\n"
    elab, routed = tmp_path / "elab.v", tmp_path / "routed.v"
    elab.write_text(head + " sky130_fd_sc_hd__ff_1 r0 (.D(a));\n sky130_fd_sc_hd__inv_1 u0 (.A(a));\n"
                    " sky130_fd_sc_hd__inv_1 u1 (.A(a));\n"
                    f" {cell} v0 (.A(a));\nendmodule\n")
    routed.write_text(head + " sky130_fd_sc_hd__ff_1 r0 (.D(a));\n sky130_fd_sc_hd__inv_2 u0 (.A(a));\n"
                      " sky130_fd_sc_hd__buf_1 wire1 (.A(a));\n"
                      f" {cell} v0 (.A(a));\nendmodule\n")
    got = flow.instance_counts(elab, routed, lib)
    assert got["inserted"] == {"sky130_fd_sc_hd__buf_1": 1}
    assert got["removed"] == {"sky130_fd_sc_hd__inv_1": 1}
    assert got["remastered"] == {"u0": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]}
    assert got["estrel"] == [cell] and got["kit_flip_flops"] == ["sky130_fd_sc_hd__ff_1"]
    assert sum(got["routed"].values()) == 4 and sum(got["elaborated"].values()) == 4
    lib.write_text(lib.read_text().replace('cell ("sky130_fd_sc_hd__buf_1")', 'cell ("other_1")'))
    with pytest.raises(flow.ToolError, match="has no cell sky130_fd_sc_hd__buf_1"):
        flow.instance_counts(elab, routed, lib)


# ------------------------------------------------------------------ the report read a second way
def _made_report(block) -> str:
    return report.block_report(block, run_line(["python -m pytest tests/test_block.py"]))


def _tool_files(block) -> tuple[str, str]:
    return block.files["sta"].read_text(), block.files["def"].read_text()


def test_report_agrees_with_the_tools_own_files(block):
    """Every slack of the report against OpenSTA's own timing report (sta.rpt, the worst
    setup and hold path and each Estrel cell type's four paths, read with their Path Type),
    the die against the DEF's DIEAREA, the instances by master against the DEF's COMPONENTS
    (taps and fill left out): tests/independent/block.py, written apart from the report."""
    from independent.block import report_findings
    rpt, deftext = _tool_files(block)
    assert report_findings(_made_report(block), rpt, deftext, list(block.estrel_instances)) == []


def _moved(text: str, label: str, col: int, new) -> str:
    """The report with the ``col``-th cell after the label of row ``label`` set to ``new``."""
    row = _row(text, label)
    cells = row.strip().strip("|").split("|")
    cells[col + 1] = f" {new} "
    return text.replace(row, "|" + "|".join(cells) + "|")


@pytest.mark.parametrize("damage", [
    "setup and hold WNS swapped", "setup WNS doubled", "setup WNS +0.6 ps", "setup WNS -0.6 ps",
    "hold WNS +0.6 ps", "a cell's setup and hold through its outputs swapped",
    "one more instance of a master", "die width 0.01 um more", "setup WNS row removed",
    "+0.4 ps (inside)", "-0.4 ps (inside)"])
def test_report_second_reading_catches(block, damage):
    """The second reading fails on a setup and a hold figure swapped, a figure doubled, a
    slack just past half a unit of sta.rpt's last decimal either way (and passes just inside),
    one cell's figures swapped among its four, a count one off, the die moved, a row gone."""
    from independent.block import report_findings, sta_paths
    rpt, deftext = _tool_files(block)
    (_, rpt_setup), (_, rpt_hold) = sta_paths(rpt)["block"]
    text = _made_report(block)
    setup = float(_row(text, "setup WNS").split("|")[2].split()[0])
    hold = float(_row(text, "hold WNS").split("|")[2].split()[0])
    cell = next(iter(block.estrel_instances))
    if damage == "setup and hold WNS swapped":
        bad = _moved(_moved(text, "setup WNS", 0, f"{hold:.4f} ns"), "hold WNS", 0, f"{setup:.4f} ns")
    elif damage == "setup WNS doubled":
        bad = _moved(text, "setup WNS", 0, f"{2 * setup:.4f} ns")
    elif damage.startswith("setup WNS ") and damage.endswith("ps"):
        # moved from sta.rpt's printed value, the figure the tolerance is about
        bad = _moved(text, "setup WNS", 0, f"{rpt_setup + float(damage.split()[2]) * 1e-3:.4f} ns")
    elif damage == "hold WNS +0.6 ps":
        bad = _moved(text, "hold WNS", 0, f"{rpt_hold + 0.0006:.4f} ns")
    elif damage.endswith("(inside)"):
        # five decimals: sta.rpt's value 0.4 ps off is then a new text even where the
        # report's own figure already lies 0.4 ps from sta.rpt's (1.7774 against 1.777)
        bad = _moved(text, "setup WNS", 0, f"{rpt_setup + float(damage.split()[0]) * 1e-3:.5f} ns")
    elif damage == "a cell's setup and hold through its outputs swapped":
        cells = _row(text, cell).strip().strip("|").split("|")
        bad = _moved(_moved(text, cell, 3, cells[4].strip()), cell, 4, cells[3].strip())
    elif damage == "one more instance of a master":
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| {cell} | Estrel |"))
        cells = row.split("|")
        cells[4] = f" {int(cells[4]) + 1} "        # its routed count
        bad = text.replace(row, "|".join(cells))
    elif damage == "die width 0.01 um more":
        w, h = _row(text, "die").split("|")[2].split()[0::2][:2]
        bad = _moved(text, "die", 0, f"{float(w) + 0.01:.2f} x {h} um")
    else:
        bad = text.replace(_row(text, "setup WNS") + "\n", "")
    assert bad != text
    found = report_findings(bad, rpt, deftext, list(block.estrel_instances))
    assert bool(found) is not damage.endswith("(inside)"), found


def test_report_second_reading_refuses_garbled_files():
    """A timing report with a slack and no Path Type before it, a DEF without its DIEAREA:
    the second reading cannot run, which is an error, never a pass."""
    from independent.block import def_figures, sta_paths
    with pytest.raises(ValueError, match="no Path Type"):
        sta_paths("Startpoint: a\n  1.000   slack (MET)\n")
    with pytest.raises(ValueError, match="DIEAREA"):
        def_figures("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 0 ;\nEND COMPONENTS\n")
    assert sta_paths("Path Type: max\n  -0.125   slack (VIOLATED)\n") == {"block": [("max", -0.125)]}
