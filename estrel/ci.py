"""The test run (``make test``, called by .ci/run): every check, in stages, stopping at the
first failing stage.

  1. central cells   nokit; PENDING.md; bad inputs refused with committed views untouched;
                     rebuilt from source; DRC (Magic, KLayout) between taps and in an
                     abutment array; LVS; post-layout simulation at tt 27 C, ss -40 C and
                     ss 125 C; pins on hd tracks; no kit twin; damaged copies caught
  2. routed block    OpenROAD place and route, merged GDS DRC and LVS, OpenSTA
  3. Liberty arcs    the library regenerated from source; every committed view (CDL, LEF,
                     Liberty whole, Verilog, datasheets, pictures, library files) equal to
                     it; Liberty functions evaluated; committed setup/hold values hold;
                     one arc re-simulated; every Liberty entry and datasheet figure against
                     the independent bench (tests/independent/); damaged views caught
  4. other cells     the same sign-off for every cell that is not a central one

PENDING.md is printed first, on every run.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time

from estrel import REPO

STAGES = [
    ("central cells", ["tests/test_kit.py", "tests/test_pending.py", "tests/test_bad_inputs.py",
                       "tests/test_vectors.py",
                       "tests/test_signoff_tools.py", "tests/test_central_cells.py",
                       "tests/test_pulsed_latch.py", "tests/test_pl_independent.py"]),
    ("routed block", ["tests/test_block.py"]),
    ("sequential Liberty arcs", ["tests/test_characterize_selftest.py", "tests/test_liberty_whole.py",
                                 "tests/test_liberty_arcs.py", "tests/test_committed_views.py",
                                 "tests/test_independent_bench.py"]),
    ("other cells", ["tests/test_other_cells.py"]),
]


def main() -> int:
    print("=" * 78)
    print((REPO / "PENDING.md").read_text().rstrip())
    print("=" * 78, flush=True)
    from estrel.kit import NoKit, pdk_root, flow_home
    try:
        pdk_root()
        flow_home()
    except NoKit as exc:
        print(str(exc), flush=True)
        return 2
    t0 = time.time()
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    for n, (name, files) in enumerate(STAGES, 1):
        print(f"\n### stage {n}: {name}  ({time.time() - t0:.0f} s so far)", flush=True)
        rc = subprocess.call([sys.executable, "-m", "pytest", "-x", "-p", "no:cacheprovider",
                              "-rA", "--durations=5", *files], cwd=REPO, env=env)
        if rc != 0:
            print(f"\n### stage {n} ({name}) FAILED after {time.time() - t0:.0f} s; later stages not run")
            return 1
    print(f"\n### all stages passed in {time.time() - t0:.0f} s on {len(os.sched_getaffinity(0))} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
