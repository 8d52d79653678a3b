"""Self-test of the sign-off wrappers on kit cells: each works, and each can fail.

Outputs go to build/signoff_selftest/<test>/.  Kit cells are read from the kit GDS at run
time; nothing of the kit is stored in the repository.  Probe labels and netlist damage are
proved on esmaj3tspc_1 (rebuilt from source here) and on small netlists written below.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from estrel import kit
from estrel.signoff import (
    ExtractError, abutment_array, between_taps, cdl_to_spice, extract, kit_twins,
    klayout_drc, magic_drc, netgen_lvs, subckt_ports,
)
from conftest import DFF        # the kit cell of the dff_gds fixture
from damage import drop_fet, move_bank_finger
from estrel.signoff.netcards import node_key
from estrel.signoff.sense_amp import drop_tiebreak
from estrel.signoff.extract import netlist_nodes

ROOT = Path(__file__).resolve().parents[1] / "build" / "signoff_selftest"


def _dir(name: str) -> Path:
    d = ROOT / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _edit(src: Path, out: Path, fn, flatten: bool = False) -> Path:
    """Copy `src` to `out` after applying fn(layout, cell) to the DFF cell (flattened first
    if asked, so that fn reaches every shape of a layer)."""
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(DFF)
    if flatten:
        c.flatten(True)
    fn(ly, c)
    ly.write(str(out))
    return out


def damage_met1_spacing(ly: db.Layout, c: db.Cell) -> None:
    # a met1 strip 0.10 um under the VPWR rail (rail bottom y = 2.48; met1.2 needs 0.14)
    c.shapes(ly.layer(68, 20)).insert(db.Box(3000, 2200, 3500, 2380))


def damage_li1_width(ly: db.Layout, c: db.Cell) -> None:
    # narrow the 0.19-um li1 bar at x = 4.29..4.48 to 0.12 um (li.1 needs 0.17)
    li = ly.layer(67, 20)
    bar = db.Box(4290, 1245, 4480, 1965)
    hits = [s for s in c.shapes(li).each() if s.bbox() == bar]
    assert hits, "kit dfxtp_1 changed: li1 bar not found"
    for s in hits:
        c.shapes(li).erase(s)
    c.shapes(li).insert(db.Box(4325, 1245, 4445, 1965))


def damage_remove_d_licon(ly: db.Layout, c: db.Cell) -> None:
    # the li1 island of pin D reaches its poly through exactly one licon: remove it
    li = db.Region(c.shapes(ly.layer(67, 20))).merged()
    island = li.interacting(db.Region(db.Box(1534, 1189, 1536, 1191)))
    lic_layer = ly.layer(66, 44)
    lic = [s for s in c.shapes(lic_layer).each() if not (db.Region(s.bbox()) & island).is_empty()]
    assert len(lic) == 1, f"expected one licon on D, found {len(lic)}"
    c.shapes(lic_layer).erase(lic[0])


def double_dff(dff_gds: Path, out: Path) -> Path:
    """A double-height test cell ``selftest_dbl``: dfxtp_1 below, mirrored dfxtp_1 on top."""
    ly = db.Layout()
    ly.read(str(dff_gds))
    ci = ly.cell(DFF).cell_index()
    dbl = ly.create_cell("selftest_dbl")
    dbl.insert(db.CellInstArray(ci, db.Trans(0, False, 0, 0)))
    dbl.insert(db.CellInstArray(ci, db.Trans(0, True, 0, 5440)))
    dbl.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, 7360, 5440))
    ly.write(str(out))
    return out


def test_drc_kit_dff_between_taps_clean(dff_gds):
    d = _dir("drc_clean")
    h = between_taps(dff_gds, DFF, d / "between_taps.gds")
    m = magic_drc(h.gds, h.top, d / "magic")
    k = klayout_drc(h.gds, h.top, d / "klayout")
    assert m.total == 0 and m.clean, m.summary()
    assert k.total == 0 and k.clean, k.summary()


def test_drc_lone_cell_shows_tap_rules(dff_gds):
    # without taps Magic must see the latch-up rules: proves the tap harness matters
    d = _dir("drc_lone")
    m = magic_drc(dff_gds, DFF, d / "magic")
    assert m.total > 0
    assert any("LU." in r or "nwell.4" in r for r in m.by_rule), m.summary()


@pytest.mark.parametrize("damage,magic_rule,klayout_rule", [
    (damage_met1_spacing, "met1.2", "m1.2"),
    (damage_li1_width, "li.1", "li.1"),
])
def test_drc_damaged_copy_fails(dff_gds, damage, magic_rule, klayout_rule):
    d = _dir(f"drc_{damage.__name__}")
    bad = _edit(dff_gds, d / "damaged.gds", damage)
    h = between_taps(bad, DFF, d / "between_taps.gds")
    m = magic_drc(h.gds, h.top, d / "magic")
    k = klayout_drc(h.gds, h.top, d / "klayout")
    assert m.total > 0 and any(magic_rule in r for r in m.by_rule), m.summary()
    assert k.total > 0 and any(klayout_rule == r for r in k.by_rule), k.summary()


def test_drc_abutment_array_and_double_height(dff_gds):
    d = _dir("drc_arrays")
    double_dff(dff_gds, d / "dbl.gds")
    for h in (abutment_array(dff_gds, DFF, d / "array.gds", cols=3, rows=2),
              between_taps(d / "dbl.gds", "selftest_dbl", d / "dbl_between_taps.gds"),
              abutment_array(d / "dbl.gds", "selftest_dbl", d / "dbl_array.gds", cols=2, rows=2)):
        m = magic_drc(h.gds, h.top, d / f"magic_{h.top}")
        k = klayout_drc(h.gds, h.top, d / f"klayout_{h.top}")
        assert m.clean, m.summary()
        assert k.clean, k.summary()
    assert h.rows == 2 and h.height == pytest.approx(5.44)


def test_abutment_arrays_fit_the_taps_reach(dff_gds):
    """Three columns while they fit in the taps' reach, else two pairs (plain first and
    mirrored first), and a cell wider than the reach is refused."""
    import gdstk
    from estrel.signoff.harness import TAP_REACH, HarnessError, abutment_arrays
    d = _dir("arrays_reach")
    one = abutment_arrays(dff_gds, DFF, d / "dff")
    assert [h.top for h in one] == [f"{DFF}__array_3x2"]

    def boxed(name: str, w: float) -> Path:
        c = gdstk.Cell(name)
        c.add(gdstk.rectangle((0, 0), (w, 5.44), layer=235, datatype=4))
        c.add(gdstk.rectangle((0.5, 0.5), (w - 0.5, 1.0), layer=68, datatype=20))
        lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
        lib.add(c)
        lib.write_gds(str(d / f"{name}.gds"))
        return d / f"{name}.gds"
    wide = abutment_arrays(boxed("wide", 10.12), "wide", d / "wide")
    assert [h.top for h in wide] == ["wide__array_2x2", "wide__array_2x2_m"]
    ly = db.Layout()
    ly.read(str(wide[1].gds))
    cells = [i for i in ly.cell(wide[1].top).each_inst() if i.cell.name == "wide"]
    first = min(cells, key=lambda i: (i.bbox().bottom, i.bbox().left))      # column 0, row 0
    assert first.trans.is_mirror()                                          # starts mirrored
    with pytest.raises(HarnessError, match="reach"):
        abutment_arrays(boxed("huge", TAP_REACH + 0.46), "huge", d / "huge")


def test_extract_ports_and_parasitics(dff_gds):
    d = _dir("extract")
    lvs = extract(dff_gds, DFF, d / "lvs", parasitics=False)
    sim = extract(dff_gds, DFF, d / "sim", parasitics=True)
    pins = {"CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"}
    assert set(subckt_ports(lvs, DFF)) == pins
    assert set(subckt_ports(sim, DFF)) == pins
    assert "ad=" in lvs.read_text()
    assert any(l.startswith("C") for l in sim.read_text().splitlines())
    assert not any(l.startswith("C") for l in lvs.read_text().splitlines())
    # VNB as a text on 64/59 only (no 122/16 pin box) is still a port
    nopin = _edit(dff_gds, d / "no_subpin.gds", lambda ly, c: c.shapes(ly.layer(122, 16)).clear())
    assert "VNB" in subckt_ports(extract(nopin, DFF, d / "no_subpin", parasitics=False), DFF)
    # no VNB label at all: devices sit on VSUBS, which must be refused
    nosub = _edit(nopin, d / "no_sub.gds", lambda ly, c: c.shapes(ly.layer(64, 59)).clear())
    with pytest.raises(ExtractError, match="VSUBS"):
        extract(nosub, DFF, d / "no_sub", parasitics=False)


def test_lvs_kit_dff_matches_cdl_and_damage_fails(dff_gds):
    d = _dir("lvs")
    sch = cdl_to_spice(kit.hd_dir() / "cdl" / "sky130_fd_sc_hd.cdl", DFF, d / "dfxtp_1.sch.spice")
    lay = extract(dff_gds, DFF, d / "ext_ok", parasitics=False)
    ok = netgen_lvs(lay, DFF, sch, DFF, d / "lvs_ok")
    assert ok.match, ok.summary()
    assert ok.devices == 24
    # the only licon of the D island removed: D no longer reaches its gate
    bad = _edit(dff_gds, d / "no_licon.gds", damage_remove_d_licon)
    lay_bad = extract(bad, DFF, d / "ext_no_licon", parasitics=False)
    res = netgen_lvs(lay_bad, DFF, sch, DFF, d / "lvs_no_licon")
    assert not res.match, res.summary()
    # a changed W still "matches uniquely" in netgen's text: must be a mismatch here
    wrong_w = d / "wrong_w.sch.spice"
    wrong_w.write_text(sch.read_text().replace("w=0.65 l=0.15", "w=0.75 l=0.15", 1))
    res_w = netgen_lvs(lay, DFF, wrong_w, DFF, d / "lvs_wrong_w")
    assert not res_w.match and "property errors" in res_w.reasons, res_w.summary()


def test_lvs_json_of_another_shape_is_refused(monkeypatch):
    """netgen_lvs takes netgen's JSON as a list of circuit pairs, each an object, and checks
    that shape once: a JSON that parses into an object, a list with one entry that is no
    object, or a string raises as a JSON cut short does; the same pair as a list of one
    object is judged (here it matches)."""
    import json
    import subprocess
    import estrel.signoff.lvs as lvs
    from estrel.run import ToolError
    d = _dir("lvs_json_shape")
    for f in ("lay.spice", "sch.spice"):
        (d / f).write_text(".subckt c A\n.ends\n")
    top = {"name": ["c", "c"], "pins": [["A"], ["A"]], "devices": [[["n", 1]], [["n", 1]]],
           "nets": [1, 1], "badnets": [], "badelements": []}

    def replay(js) -> None:
        def fake(cmd, workdir, log, **kw):
            (Path(workdir) / "comp.out").write_text("Circuits match uniquely.\n")
            (Path(workdir) / "comp.json").write_text(json.dumps(js))
            return subprocess.CompletedProcess(cmd, 0, "", "")
        monkeypatch.setattr(lvs, "run", fake)
    replay([top])
    ok = lvs.netgen_lvs(d / "lay.spice", "c", d / "sch.spice", "c", d / "ok")
    assert ok.match, ok.summary()
    for k, js in enumerate(({"c": top}, [top, "c"], "c")):
        replay(js)
        with pytest.raises(ToolError, match="does not parse"):
            lvs.netgen_lvs(d / "lay.spice", "c", d / "sch.spice", "c", d / f"bad{k}")


def test_xor_finds_self_not_modified(dff_gds):
    d = _dir("xor")
    assert DFF in kit_twins(dff_gds, DFF)
    bad = _edit(dff_gds, d / "damaged.gds", damage_li1_width)
    assert kit_twins(bad, DFF) == []
    # a double-height cell made of two dfxtp_1 rows is caught row by row
    double_dff(dff_gds, d / "dbl.gds")
    assert kit_twins(d / "dbl.gds", "selftest_dbl") == [DFF]


def test_unknown_kit_says_nokit(monkeypatch, tmp_path):
    kit.pdk_root.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    x = tmp_path / "x.gds"
    calls = [
        lambda: between_taps(x, "x", tmp_path / "y.gds"),
        lambda: abutment_array(x, "x", tmp_path / "y.gds"),
        lambda: magic_drc(x, "x", tmp_path / "m"),
        lambda: klayout_drc(x, "x", tmp_path / "k"),
        lambda: extract(x, "x", tmp_path / "e", parasitics=False),
        lambda: netgen_lvs(x, "x", x, "x", tmp_path / "l"),
        lambda: kit_twins(x, "x"),
    ]
    try:
        for call in calls:
            with pytest.raises(kit.NoKit, match=r"^nokit"):
                call()
    finally:
        kit.pdk_root.cache_clear()


# ----------------------------------------------------------------------------- probe labels
TSPC = "esmaj3tspc_1"
TSPC_CDL = Path(__file__).resolve().parents[1] / "cells" / TSPC / f"{TSPC}.cdl"


def fets(netlist: Path) -> list[tuple[str, str, str, str]]:
    """(drain, gate, source, model) of every transistor card (one-line cards, as Magic)."""
    out = []
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "XM" and "fet" in tok[5]:
            out.append((tok[1], tok[2], tok[3], tok[5]))
    return out


@pytest.fixture(scope="module")
def tspc_gds() -> Path:
    from estrel.layout.gds import write_gds
    from estrel.cells import by_name
    return write_gds(by_name(TSPC), ROOT / "tspc" / f"{TSPC}.gds")


@pytest.fixture(scope="module")
def tspc_probed(tspc_gds) -> dict[str, Path]:
    """esmaj3tspc_1 extracted without probes, and with its PROBES (LVS and sim flavour)."""
    from estrel.layout.esmaj3tspc import PROBES
    d = ROOT / "tspc"
    return {"plain": extract(tspc_gds, TSPC, d / "plain", parasitics=False),
            "lvs": extract(tspc_gds, TSPC, d / "lvs", parasitics=False, probes=PROBES),
            "sim": extract(tspc_gds, TSPC, d / "sim", parasitics=True, probes=PROBES)}


def test_probes_name_inner_nodes_ports_unchanged(tspc_probed):
    plain, lvs, sim = tspc_probed["plain"], tspc_probed["lvs"], tspc_probed["sim"]
    assert subckt_ports(lvs, TSPC) == subckt_ports(plain, TSPC) == subckt_ports(sim, TSPC)
    for net in (lvs, sim):
        assert {"X", "Y", "QB"} <= netlist_nodes(net, TSPC)
    assert not {"X", "Y", "QB"} & netlist_nodes(plain, TSPC)
    # each name sits on the net the CDL calls so
    dev = fets(lvs)
    assert len(dev) == len(fets(plain)) == 23
    on = lambda d, net: net in (d[0], d[2])
    # Y: precharged by the CLK pfet from VPWR, discharged through the nfet gated by X
    assert [d for d in dev if d[1] == "CLK" and "pfet" in d[3] and on(d, "Y") and on(d, "VPWR")]
    assert [d for d in dev if d[1] == "X" and "nfet" in d[3] and on(d, "Y")]
    # X: the first stage's output, through its CLK pfet
    assert [d for d in dev if d[1] == "CLK" and "pfet" in d[3] and on(d, "X")]
    # QB: drives the output inverter
    assert {d[3] for d in dev if d[1] == "QB" and on(d, "Q")} == {
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


def test_probed_extraction_matches_cdl(tspc_probed):
    res = netgen_lvs(tspc_probed["lvs"], TSPC, TSPC_CDL, TSPC, ROOT / "tspc" / "lvs_probed")
    assert res.match, res.summary()


@pytest.mark.parametrize("probes,message", [
    ({"Y": (4.945, 3.80, "li1")}, r"probe Y: \(4.945, 3.8\) lies on no li1 shape"),
    ({"Y": (4.945, 3.915, "met1")}, r"probe Y: \(4.945, 3.915\) lies on no met1 shape"),
    ({"QPROBE": (0.30, 4.20, "li1")}, r"probe QPROBE .* lies on pin net Q"),
    ({"Y": (4.945, 3.915, "li1"), "Y2": (4.80, 3.915, "li1")}, r"probes Y and Y2 lie on one net"),
    ({"CLK": (4.945, 3.915, "li1")}, r"probe CLK: .* already has a pin label CLK"),
    ({"Y": (4.945, 3.915, "li1"), "y": (1.61, 3.915, "li1")}, r"differ only in case"),
    ({"Y": (4.945, 3.915, "poly")}, r"probe Y: layer 'poly' is not one of"),
    ({"a_1_2#": (4.945, 3.915, "li1")}, r"not a plain node name"),
    # on the shape, but off Magic's 0.005-um grid: Magic would round it without a word
    ({"Y": (4.9451, 3.915, "li1")}, r"probe Y: asked for \(4.9451, 3.915\), Magic placed it at"),
])
def test_probe_refused(tspc_gds, probes, message):
    d = _dir("probe_refused")
    with pytest.raises(ExtractError, match=message):
        extract(tspc_gds, TSPC, d, parasitics=False, probes=probes)


def test_probe_y_is_dynamic_in_ngspice(tspc_probed):
    """v(xdut.y) of the extracted netlist (C only): with D = 0 Y is precharged high while
    CLK is low and discharged while CLK is high; with D = 1 it keeps its charge."""
    from estrel.cells import by_name
    from estrel.signoff.sim import VDD, Dut, Session, clean_netlist, deck_header, pulse, supplies
    d = _dir("probe_ngspice")
    dut = Dut.from_netlist(clean_netlist(tspc_probed["sim"], d / f"{TSPC}.sim.spice"), TSPC,
                           by_name(TSPC).inputs)
    per, r = 4e-9, 50e-12
    # A=B=C=0 (D=0) for two cycles, then A=B=C=1 (D=1) from 8.6 ns, in CLK's low phase
    inputs = f"pwl(0 0 8.6n 0 {8.6e-9 + r:.6g} {VDD:g})"
    deck = "\n".join([
        deck_header(dut, "tt", "probe: the TSPC dynamic node Y"), supplies(),
        *(f"v{p} {p} 0 {inputs}" for p in "abc"),
        f"vclk clk 0 {pulse(0, VDD, per / 2, r, r, per / 2 - r, per)}",
        dut.instance(), "cload q 0 5f"])
    with Session(d, deck, "ynode") as s:
        s.tran(3 * per)
        m = s.meas([f"pre0 min v(xdut.y) from=0.5n to=1.9n",     # CLK low
                    f"eval0 max v(xdut.y) from=2.6n to=3.9n",    # CLK high, D=0
                    f"pre1 min v(xdut.y) from=4.6n to=5.9n",     # CLK low again
                    f"eval1 max v(xdut.y) from=6.6n to=7.9n",
                    f"hold min v(xdut.y) from=10.6n to=11.9n",   # CLK high, D=1
                    f"clkhi min v(clk) from=2.6n to=3.9n"])
    assert all(v is not None for v in m.values()), m
    assert m["clkhi"] > 0.95 * VDD
    assert m["pre0"] > 0.95 * VDD and m["pre1"] > 0.95 * VDD, m
    assert m["eval0"] < 0.05 * VDD and m["eval1"] < 0.05 * VDD, m
    assert m["hold"] > 0.8 * VDD, m


# ----------------------------------------------------------------------------- netlist damage
# A sense-amplifier-like netlist as Magic writes it (esmaj3sa_1's banks: 3 input fingers on
# XL; on XR the reference unit gated by VPWR, the tie-breaker's two series fingers X0 and
# X7 through the inner node a_410_47#, and a dummy gated by VGND), one card continued on +
# lines, generated names, VPWR-gated nfets elsewhere as decoys.
SA_NETLIST = """* NGSPICE file created from esmaj3sa_1.ext - technology: sky130A

.subckt esmaj3sa_1 VGND VPWR VPB VNB A B C CLK Q
X0 XR
+ VPWR a_410_47# VNB sky130_fd_pr__nfet_01v8
+ ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X1 XL A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X2 VGND A XL VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X3 XL B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X5 XL C VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X7 a_410_47# VPWR VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X8 XR VPWR VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X9 XR VGND VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X12 a_120_47# CLK XL VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.3
X13 XR CLK a_300_47# VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.3
X14 a_500_47# VPWR VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X15 XR VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.64 l=0.15
C0 XL XR 0.0123f
C1 a_120_47# VGND 0.0042f **FLOATING
C2 a_410_47# VGND 0.0031f
.ends
"""

# The same banks as an R+C extraction writes them (extresist): terminals XR.t3, VPWR.t1,
# unlabelled nets a_300_47.t0 with no bare node, case folded in places.
SA_RC_NETLIST = """* SPICE3 file created from esmaj3sa_1.ext - technology: sky130A

.subckt esmaj3sa_1 VGND VPWR VPB VNB A B C CLK Q
X0 XL.t0 A.t0 VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X1 VGND.t2 A.t1 XL.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X2 XR.t0 VPWR.t0 VGND.t3 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X3 a_410_47.t0 VPWR.t1 xr.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X4 a_410_47.t1 vpwr VGND.t5 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.4
X5 a_300_47.t0 CLK.t0 XR.t3 VNB sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.3
R0 XR XR.n0 12.5
R1 XR.n0 XR.t0 40.1
R2 a_300_47.t0 a_300_47.n0 30.2
C0 XL XR 0.0123f
.ends
"""


def _write_netlist(name: str, text: str) -> Path:
    p = _dir(f"damage_{name}") / "in.spice"
    p.write_text(text)
    return p


def _bank(netlist: Path, gate: str, node: str) -> list[str]:
    """Cards (one line each after damage) of transistors gated by `gate` touching `node`."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    out = []
    for line in text.splitlines():
        tok = [t for t in line.split() if "=" not in t]
        if len(tok) == 6 and tok[0][0] == "X" and node_key(tok[2]) == node_key(gate) and \
                node_key(node) in (node_key(tok[1]), node_key(tok[3])):
            out.append(tok[0])
    return out


def test_node_key_forms():
    assert {node_key(n) for n in ("XR", "xr", "XR.t3", "XR.n0")} == {"xr"}
    assert {node_key(n) for n in ("a_300_47#", "a_300_47.t0")} == {"a_300_47"}
    assert node_key("XRB") != node_key("XR")


def test_drop_tiebreak_synthetic():
    src = _write_netlist("tiebreak", SA_NETLIST)
    before = src.read_bytes()
    out = drop_tiebreak(src, src.parent / "out.spice", "XR")
    assert src.read_bytes() == before                       # input untouched
    assert sorted(_bank(src, "VPWR", "XR")) == ["X0", "X15", "X8"]
    assert sorted(_bank(out, "VPWR", "XR")) == ["X15", "X8"]       # X0 (3 lines) gone
    assert _bank(out, "VPWR", "a_410_47#") == []                    # and its series finger X7
    lines_in, lines_out = src.read_text().splitlines(), out.read_text().splitlines()
    assert len(lines_out) == len(lines_in) - 2
    assert not [l for l in lines_out if l.startswith("+")]          # no orphan continuation
    assert not [l for l in lines_out if l.startswith("C2 ")]        # the inner node's cap too
    assert "C0 XL XR 0.0123f" in lines_out
    assert [l for l in lines_out if l.startswith("* estrel: tie-breaker dropped: X0 XR VPWR a_410_47#")]
    assert [l for l in lines_out if l.startswith("* estrel: tie-breaker dropped: X7 a_410_47# VPWR VGND")]
    assert "X14 a_500_47# VPWR VGND" in out.read_text()             # decoy kept
    assert _bank(out, "VGND", "XR") == _bank(src, "VGND", "XR")     # dummy kept


def test_drop_tiebreak_refuses_unexpected():
    src = _write_netlist("tiebreak_refused", SA_NETLIST)
    with pytest.raises(ValueError, match=r"expected one VPWR-gated chain from XQ, found 0: none"):
        drop_tiebreak(src, src.parent / "out.spice", ref_node="XQ")
    assert not (src.parent / "out.spice").exists()
    with pytest.raises(ValueError, match="is its input"):
        drop_tiebreak(src, src)
    # two chains (a second half unit) are not the circuit's
    two = _write_netlist("tiebreak_two", SA_NETLIST.replace(
        "X9 XR VGND VGND", "X9 XR VPWR a_999_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.4\nX90 XR VGND VGND"))
    with pytest.raises(ValueError, match=r"found 2"):
        drop_tiebreak(two, two.parent / "out.spice")
    # a chain that does not end on VGND in one finger
    open_chain = _write_netlist("tiebreak_open", SA_NETLIST.replace("X7 a_410_47# VPWR VGND", "X7 a_410_47# VPWR a_411_47#"))
    with pytest.raises(ValueError, match=r"does not end on VGND"):
        drop_tiebreak(open_chain, open_chain.parent / "out.spice")


def test_drop_tiebreak_rc_forms():
    src = _write_netlist("tiebreak_rc", SA_RC_NETLIST)
    out = drop_tiebreak(src, src.parent / "out.spice")
    assert sorted(_bank(out, "VPWR", "XR")) == ["X2"]
    assert _bank(out, "VPWR", "a_410_47#") == []
    assert "R1 XR.n0 XR.t0 40.1" in out.read_text()     # the R tree is left as it was


def test_move_bank_finger_synthetic():
    src = _write_netlist("move", SA_NETLIST)
    before = src.read_bytes()
    out = move_bank_finger(src, src.parent / "out.spice", "A", "XL", "XR", expect=2)
    assert src.read_bytes() == before
    assert _bank(src, "A", "XL") == ["X1", "X2"] and _bank(src, "A", "XR") == []
    assert _bank(out, "A", "XL") == ["X2"] and _bank(out, "A", "XR") == ["X1"]
    assert "X1 XR A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06" in out.read_text()
    assert sum(l.startswith("X") for l in out.read_text().splitlines()) == 12   # none lost
    # source side, continuation card, lower-case names given
    out2 = move_bank_finger(src, src.parent / "out2.spice", "vpwr", "xr", "xl", expect=3)
    assert "X0 XL VPWR a_410_47# VNB sky130_fd_pr__nfet_01v8 ad=0.06" in out2.read_text()


@pytest.mark.parametrize("args,kwargs,message", [
    (("A", "XL", "XR"), {"expect": 3}, r"expected 3 device\(s\) with gate A on XL, found 2"),
    (("D", "XL", "XR"), {}, r"expected at least one device\(s\) with gate D on XL, found 0"),
    (("A", "XL", "XQ"), {}, r"no net XQ"),
    (("A", "XL", "xl"), {}, r"one net"),
])
def test_move_bank_finger_refuses(args, kwargs, message):
    src = _write_netlist("move_refused", SA_NETLIST)
    with pytest.raises(ValueError, match=message):
        move_bank_finger(src, src.parent / "out.spice", *args, **kwargs)


def test_move_bank_finger_rc_forms():
    src = _write_netlist("move_rc", SA_RC_NETLIST)
    out = move_bank_finger(src, src.parent / "out.spice", "A", "XL", "XR", expect=2)
    assert "X0 XR A.t0 VGND.t1 VNB" in out.read_text()       # the bare labelled net
    # an unlabelled net has no bare node after extresist: join one of its terminals
    out2 = move_bank_finger(src, src.parent / "out2.spice", "A", "XL", "a_300_47#")
    assert "X0 a_300_47.t0 A.t0 VGND.t1 VNB" in out2.read_text()


def test_damage_on_real_extraction_caught_by_lvs(tspc_probed):
    """The same edits on Magic's netlist of esmaj3tspc_1 (named by probes): LVS against the
    committed CDL matches the undamaged netlist and fails on each damaged one."""
    lvs, sim = tspc_probed["lvs"], tspc_probed["sim"]
    d = _dir("damage_tspc")
    before = lvs.read_bytes()
    ok = netgen_lvs(lvs, TSPC, TSPC_CDL, TSPC, d / "lvs_ok")
    assert ok.match, ok.summary()
    # Y's precharge pfet moved onto X (a miswired finger, every device still there)
    moved = move_bank_finger(lvs, d / "moved.spice", "CLK", "Y", "X", expect=1)
    res = netgen_lvs(moved, TSPC, TSPC_CDL, TSPC, d / "lvs_moved")
    assert not res.match, res.summary()
    # the third stage's clocked foot nfet on QB dropped
    dropped = drop_fet(lvs, d / "dropped.spice", "CLK", "QB", expect=1, kind="nfet")
    res = netgen_lvs(dropped, TSPC, TSPC_CDL, TSPC, d / "lvs_dropped")
    assert not res.match and res.devices == 22, res.summary()
    assert lvs.read_bytes() == before
    # no reference bank in this cell: the tie-breaker drop says so instead of doing anything
    with pytest.raises(ValueError, match=r"expected one VPWR-gated chain from XR, found 0"):
        drop_tiebreak(lvs, d / "no_tiebreak.spice")
    # the sim flavour (coupling caps, **FLOATING remarks) takes the same edit
    moved_sim = move_bank_finger(sim, d / "moved.sim.spice", "CLK", "Y", "X", expect=1)
    assert [l for l in moved_sim.read_text().splitlines()
            if re.match(r"X\d+ X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt", l)]


def test_interface_order_of_a_missing_or_garbled_view_fails():
    """The port-order check cannot run without its inputs: a Verilog file without the
    module, one yosys cannot parse, and a CDL without the .subckt each raise, never an
    empty (passing) list of reasons."""
    from estrel.run import ToolError
    from estrel.signoff.interface import port_order_reasons, verilog_ports
    d = _dir("interface_inputs")
    other = d / "other.v"
    other.write_text("module other (input A, output Q);\n  assign Q = A;\nendmodule\n")
    with pytest.raises(ToolError, match="no module cell"):
        verilog_ports(other, "cell", d)
    garbled = d / "garbled.v"
    garbled.write_text("module cell (input A, output Q;\nendmodule\n")
    with pytest.raises(ToolError):
        verilog_ports(garbled, "cell", d)
    cdl = d / "other.cdl"
    cdl.write_text(".subckt other A Q\n.ends\n")
    with pytest.raises(ExtractError, match="no .subckt cell"):
        port_order_reasons(cdl, "cell", ["A", "Q"])
    cdl.write_text(".subckt cell A Q\n.ends\n")
    assert port_order_reasons(cdl, "cell", ["A", "Q"]) == []
    assert port_order_reasons(cdl, "cell", ["Q", "A"]) != []
