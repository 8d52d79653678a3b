"""The characterization's cost for a five-input cell, measured (not a test: a measurement
quoted in the README; run outside CI by the command below, it writes
reports/cost_five_input.md, which names its run).

    .venv/bin/python tests/cost/five_input_cost.py

The self-test's five-input DUT (tests/test_characterize_selftest.py: a behavioural majority
of five driving the kit dfxtp_1, A + B + C + D + E >= 3, six sensitizing assignments per
pin where a three-input majority has two) characterized at tt 27 C as a library cell is
(every table, every pin, the 3 x 3 setup/hold tables searched and then checked by their
bracket), with its cost by figure.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))     # tests/: the DUT

from estrel import BUILD, REPO                                        # noqa: E402
from estrel.signoff.characterize import characterize                  # noqa: E402
from estrel.signoff.sim import reference_dut                          # noqa: E402
from estrel.views.cost import run_line, write_cost_report             # noqa: E402
from test_characterize_selftest import MAJ5, maj5_dut                 # noqa: E402


def main() -> int:
    dut = maj5_dut(reference_dut())
    ch = characterize(dut, MAJ5, "tt", [27], folder=BUILD / "cost" / "five_input", check=True)[0]
    out = write_cost_report([ch], REPO / "reports" / "cost_five_input.md",
                            run_line(["python tests/cost/five_input_cost.py"]),
                            title="Characterization cost of a five-input cell (the self-test's DUT)")
    print(out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
