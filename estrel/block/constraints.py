"""The block's sign-off constraints, in one place: SPEC.md "Block sign-off".

Every number of that table lives in :data:`SPEC_SIGNOFF` (a frozen :class:`BlockSignoff`) and
nowhere else. The flow writes the block's SDC from it (:func:`write_sdc`: clock, uncertainty,
IO delays, input transition, output load, derates, limits), OpenSTA reads that SDC, OpenRCX
takes the RC rules file of the corner being run from :meth:`BlockSignoff.rc_rules_file`, and
:attr:`flow.BlockResult.clean` judges slack and violators against its pass mark.
tests/test_block.py parses the SPEC table and compares every value with this module, and
compares what OpenSTA holds after reading the SDC with the same values.

Units: ns and pF, the units of the kit's and our Liberty (``time_unit : "1ns"``,
``capacitive_load_unit (1, "pf")``); the SDC says so with ``set_units``. OpenSTA only warns
when those differ, so sta.tcl also reads the clock and the port loads back in seconds and
farads, and the flow compares those with the values here (estrel.block.sta.held_differences).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    """One sign-off corner: process corner, temperature and the parasitic (RC) corner."""
    process: str          # "tt", "ss", "ff"
    temperature_c: float
    rc: str               # "nom", "max", "min": which OpenRCX rules file

    @property
    def name(self) -> str:
        """tt_027C, ss_n40C, ...: the naming of estrel.pending.CORNERS and our Liberty files."""
        t = int(round(self.temperature_c))
        return f"{self.process}_{f'n{-t}' if t < 0 else f'{t:03d}'}C"


@dataclass(frozen=True)
class BlockSignoff:
    """SPEC.md "Block sign-off", one field per value (times in ns, capacitances in pF)."""
    clock_port: str                 # the block's clock input, `clk`
    period_ns: float
    clock_ideal: bool               # no clock tree: ideal clock, zero latency
    clock_transition_ns: float
    uncertainty_setup_ns: float
    uncertainty_hold_ns: float
    input_delay_ns: float           # on every data input, relative to the clock
    output_delay_ns: float          # on every output, relative to the clock
    input_transition_ns: float      # on every data input
    output_load_pf: float           # on every output
    derate_late: float              # cell and net delays
    derate_early: float             # cell and net delays
    max_transition_ns: float
    max_capacitance_pf: float | None    # None: each Liberty pin's own max_capacitance
    max_fanout: int
    max_violators: int              # slew, capacitance and fanout violators allowed (each kind)
    min_slack_ns: float             # pass mark: setup and hold worst slack >= this
    corners: tuple[Corner, ...]
    # the OpenRCX rules file of an RC corner, relative to $PDK_ROOT ({rc}: nom, max, min)
    rc_rules: str

    def rc_rules_file(self, corner: Corner, pdk_root: Path | None = None) -> Path:
        """$PDK_ROOT/<rc_rules with the corner's RC>: the rules OpenRCX extracts with."""
        if pdk_root is None:
            from estrel.kit import pdk_root as kit_root
            pdk_root = kit_root()
        return Path(pdk_root) / self.rc_rules.format(rc=corner.rc)

    def corner(self, process: str, temperature_c: float) -> Corner:
        hits = [c for c in self.corners if c.process == process and c.temperature_c == temperature_c]
        if len(hits) != 1:
            raise KeyError(f"no single corner {process} {temperature_c} C in {self.corners}")
        return hits[0]

    def corner_table(self, pdk_root: Path | None = None) -> dict[str, tuple[str, float, Path]]:
        """{corner name: (process, temperature C, RC rules file)} for every corner."""
        return {c.name: (c.process, c.temperature_c, self.rc_rules_file(c, pdk_root))
                for c in self.corners}


def _corners(rc_of: dict[str, str], temperatures: tuple[float, ...]) -> tuple[Corner, ...]:
    return tuple(Corner(p, t, rc) for p, rc in rc_of.items() for t in temperatures)


SPEC_SIGNOFF = BlockSignoff(
    clock_port="clk",
    period_ns=5.0,
    clock_ideal=True,
    clock_transition_ns=0.10,
    uncertainty_setup_ns=0.10,
    uncertainty_hold_ns=0.05,
    input_delay_ns=1.0,
    output_delay_ns=1.0,
    input_transition_ns=0.10,
    output_load_pf=0.010,
    derate_late=1.05,
    derate_early=0.95,
    max_transition_ns=1.5,
    max_capacitance_pf=None,
    max_fanout=10,
    max_violators=0,
    min_slack_ns=0.0,
    corners=_corners({"tt": "nom", "ss": "max", "ff": "min"}, (-40.0, 27.0, 125.0)),
    rc_rules="sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre",
)

# The corner the block is timed and extracted at today: the only one with a Liberty of our
# cells (lib/estrel_tt_027C_1v80.lib). The other eight wait for their Liberty files.
RUN_CORNER = SPEC_SIGNOFF.corner("tt", 27.0)


def _num(x: float) -> str:
    return f"{x:.6g}"


def _ports(names) -> str:
    return "[get_ports {" + " ".join(names) + "}]"


def sdc_text(signoff: BlockSignoff, data_inputs: list[str], outputs: list[str], top: str) -> str:
    """The block's SDC: every constraint of ``signoff``, on the given ports of the netlist
    (``data_inputs``: the inputs but the clock; ``outputs``: every output; supply ports get
    none). set_max_capacitance only if ``signoff`` names one: else each Liberty pin's own."""
    s = signoff
    clk = f"[get_clocks {{{s.clock_port}}}]"
    lines = [
        f"# {top}: SPEC.md \"Block sign-off\", written by estrel.block.constraints.write_sdc",
        "set_units -time ns -capacitance pF",
        f"create_clock -name {s.clock_port} -period {_num(s.period_ns)} {_ports([s.clock_port])}",
    ]
    if not s.clock_ideal:
        lines.append(f"set_propagated_clock {clk}")
    lines += [
        f"set_clock_transition {_num(s.clock_transition_ns)} {clk}",
        f"set_clock_uncertainty -setup {_num(s.uncertainty_setup_ns)} {clk}",
        f"set_clock_uncertainty -hold {_num(s.uncertainty_hold_ns)} {clk}",
    ]
    if data_inputs:
        lines += [f"set_input_delay {_num(s.input_delay_ns)} -clock {clk} {_ports(data_inputs)}",
                  f"set_input_transition {_num(s.input_transition_ns)} {_ports(data_inputs)}"]
    if outputs:
        lines += [f"set_output_delay {_num(s.output_delay_ns)} -clock {clk} {_ports(outputs)}",
                  f"set_load {_num(s.output_load_pf)} {_ports(outputs)}"]
    for kind in ("-cell_delay", "-net_delay"):
        lines += [f"set_timing_derate -late {_num(s.derate_late)} {kind}",
                  f"set_timing_derate -early {_num(s.derate_early)} {kind}"]
    lines += [f"set_max_transition {_num(s.max_transition_ns)} [current_design]",
              f"set_max_fanout {s.max_fanout} [current_design]"]
    if s.max_capacitance_pf is not None:
        lines.append(f"set_max_capacitance {_num(s.max_capacitance_pf)} [current_design]")
    return "\n".join(lines) + "\n"


def write_sdc(signoff: BlockSignoff, ports: dict[str, str], top: str, out: Path) -> Path:
    """Write the block's SDC into ``out``. ``ports``: {port bit: "input"/"output"/"inout"} of
    the netlist STA reads; the clock must be one of its inputs. inout ports (the supplies)
    get no IO constraint."""
    if ports.get(signoff.clock_port) != "input":
        raise ValueError(f"clock {signoff.clock_port!r} is not an input of {top} "
                         f"(inputs: {sorted(p for p, d in ports.items() if d == 'input')})")
    data_inputs = [p for p, d in ports.items() if d == "input" and p != signoff.clock_port]
    outputs = [p for p, d in ports.items() if d == "output"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sdc_text(signoff, data_inputs, outputs, top))
    return out
