"""The test run (``make test``, called by .ci/run): every check, in stages, stopping at the
first failing stage.

  1. central cells   nokit; the import layers of estrel/; no tracked file saying a person
                     did what a program or the team did; every Liberty header, datasheet
                     and cost report names its model library; PENDING.md; bad inputs refused
                     with committed views untouched; every gate failing on a removed or
                     garbled input and on one item of several (tests/test_gate_inputs.py);
                     every worst, least and greatest value tried on unequal inputs in both
                     orders (tests/test_extremes.py); rebuilt from source; DRC (Magic,
                     KLayout) between taps, in an abutment array and in neighbouring
                     estrel_dbl rows shifted and flipped (the case c-row-stack and
                     placements from the cell table); LVS; the Verilog models and
                     post-layout simulation at tt 27 C, ss -40 C and ss 125 C under timed
                     stimuli that change the inputs while CLK is high and while it is low
                     (a latch or a register on both edges fails them); pins on hd tracks;
                     no kit twin; damaged copies caught
  2. routed block    OpenROAD place and route, merged GDS DRC and LVS, OpenSTA; the block
                     report of the run against reports/block.md; block/README.md's figures
  3. Liberty arcs    the library regenerated from source, each committed setup/hold value
                     checked by its bracket instead of searched; every committed view (CDL,
                     LEF, Liberty whole, Verilog, datasheets, pictures, library files) equal
                     to it; Liberty functions evaluated; the search and the bracket check
                     tried; one arc re-simulated; every Liberty entry and datasheet figure
                     against the independent bench (tests/independent/); damaged views caught
  4. other cells     the same sign-off for every cell that is not a central one

PENDING.md is printed first, on every run.

Stage 3 compares every committed view with the library built again from source, the longest
single job of the run and one that needs nothing an earlier stage checks (it checks every
committed setup/hold value by its bracket, ``--check-committed``, and measures every other
figure again; its cost report is staged with it).  So that build starts with the run, in
the background at the lowest priority, and takes what stages 1 and 2 (mostly one process
at a time) leave of the cores; stage 3 waits for it.  It has a build tree of its own
(ESTREL_BUILD) and shares no folder with a test; it is stopped when an earlier stage fails,
and a failure of it fails stage 3.
"""
from __future__ import annotations

import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from estrel import BUILD, REPO

STAGES = [
    ("central cells", ["tests/test_kit.py", "tests/test_layers.py", "tests/test_wording.py",
                       "tests/test_models_named.py",
                       "tests/test_pending.py",
                       "tests/test_bad_inputs.py", "tests/test_gate_inputs.py",
                       "tests/test_vectors.py", "tests/test_edge_stimulus.py",
                       "tests/test_extremes.py",
                       "tests/test_signoff_tools.py", "tests/test_central_cells.py",
                       "tests/test_row_stack.py",
                       "tests/test_pulsed_latch.py", "tests/test_pl_independent.py"]),
    ("routed block", ["tests/test_block.py"]),
    ("sequential Liberty arcs", ["tests/test_characterize_selftest.py",
                                 "tests/test_constraint_search.py", "tests/test_liberty_whole.py",
                                 "tests/test_liberty_arcs.py", "tests/test_committed_views.py",
                                 "tests/test_independent_bench.py"]),
    ("other cells", ["tests/test_other_cells.py"]),
]


# the background build of the library, in one folder: its build tree (build/), its staged
# views (staged/), its log (build.log) and the exit code its watcher writes when it ends,
# however it ends (rc)
REGENERATION = BUILD / "ci-regeneration"
REGENERATION_ENV = "ESTREL_REGENERATION"     # tells stage 3's fixture where to wait


def staged(folder: Path) -> Path:
    return folder / "staged"


def start_regeneration(folder: Path = REGENERATION) -> subprocess.Popen:
    """``python -m estrel.build library --no-commit`` into ``staged(folder)``, at the lowest
    priority, with ``folder`` as its build tree; a watcher thread writes ``folder/rc``."""
    import shutil
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log = open(folder / "build.log", "w")
    proc = subprocess.Popen(
        [sys.executable, "-m", "estrel.build", "library", "--no-commit", "--check-committed",
         "--staging", str(staged(folder))],
        cwd=REPO, env=dict(os.environ, ESTREL_BUILD=str(folder / "build"),
                           PYTHONDONTWRITEBYTECODE="1"),
        stdout=log, stderr=subprocess.STDOUT, start_new_session=True,
        preexec_fn=lambda: os.nice(19))

    def watch() -> None:
        rc = proc.wait()
        log.close()
        (folder / "rc").write_text(f"{rc}\n")
    threading.Thread(target=watch, daemon=True).start()
    return proc


def regeneration_result(folder: Path) -> dict[str, Path]:
    """Wait for the background build in ``folder`` to end; {cell: its staged folder, "lib":
    the library's}, or an error with the end of its log when it failed."""
    from estrel.cells import library
    rc = folder / "rc"
    while not rc.exists():       # the watcher writes it when the build ends, however it ends
        time.sleep(5)
    code = int(rc.read_text())
    if code != 0:
        tail = (folder / "build.log").read_text().splitlines()[-15:]
        raise RuntimeError(f"the library built again from source failed (exit {code}); "
                           f"end of {folder / 'build.log'}:\n" + "\n".join(tail))
    out = ({c.name: staged(folder) / c.name for c in library()}
           | {"lib": staged(folder) / "lib", "reports": staged(folder) / "reports"})
    missing = [str(p) for p in out.values() if not p.is_dir()]
    if missing:
        raise RuntimeError(f"the library built again from source has no {', '.join(missing)}")
    return out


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
    regeneration = start_regeneration()
    print(f"(the library is being built again from source in the background for stage 3; "
          f"log {REGENERATION / 'build.log'})", flush=True)
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", **{REGENERATION_ENV: str(REGENERATION)})
    try:
        for n, (name, files) in enumerate(STAGES, 1):
            print(f"\n### stage {n}: {name}  ({time.time() - t0:.0f} s so far)", flush=True)
            rc = subprocess.call([sys.executable, "-m", "pytest", "-x", "-p", "no:cacheprovider",
                                  "-rA", "--durations=5", *files], cwd=REPO, env=env)
            if rc != 0:
                print(f"\n### stage {n} ({name}) FAILED after {time.time() - t0:.0f} s; "
                      "later stages not run")
                return 1
    finally:
        if regeneration.poll() is None:         # an earlier stage failed: stop the build
            os.killpg(regeneration.pid, signal.SIGTERM)
            regeneration.wait()
    print(f"\n### all stages passed in {time.time() - t0:.0f} s on {len(os.sched_getaffinity(0))} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
