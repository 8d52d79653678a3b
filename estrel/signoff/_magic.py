"""Run a Magic Tcl script with the kit rc, headless, in its own folder."""
from __future__ import annotations

import subprocess
from pathlib import Path

from ..kit import magicrc
from ..run import ToolError, run

# Lines the scripts print for Python to read; everything else in the log is Magic chatter.
TAG = "ESTREL"


def gds_read_lines(gds: Path) -> list[str]:
    """Tcl to read one GDS file.

    * ``gds readonly true``: cells stay tied to the GDS (no .mag files are written, the
      layout is taken exactly as drawn).
    * ``gds noduplicates true``: a cell that is already in memory is kept instead of being
      overwritten; in the fresh process each check starts this is a safeguard only.
    * the path is absolute: ``gds read`` resolves relative paths against Magic's cwd.
    """
    magicrc()  # kit first: an unknown kit says nokit
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    return ["gds readonly true", "gds noduplicates true", f"gds read {{{gds}}}"]


def load_top_lines(top: str) -> list[str]:
    """Tcl to load ``top``, or print ``ESTREL_ERROR`` and stop when the GDS has no such cell."""
    return [
        f"if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} {{",
        "    puts \"ESTREL_ERROR no such cell\"",
        "    puts ESTREL_DONE",
        "    quit -noprompt",
        "}",
        f"load {{{top}}}",
        "select top cell",
    ]


def run_magic(script: str, workdir: Path, name: str) -> subprocess.CompletedProcess:
    """Write `name`.tcl in `workdir`, run Magic on it, keep `name`.log; return the process."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script.rstrip() + "\nquit -noprompt\n")
    proc = run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), tcl], workdir, f"{name}.log",
               check=False, stdin="")
    if f"{TAG}_DONE" not in proc.stdout:
        raise ToolError(f"magic script {tcl} did not finish; see {workdir / (name + '.log')}")
    # a GDS cut short: Magic says so on stderr, keeps what it read and goes on (a DRC of the
    # part it read was clean)
    unread = [l for l in (proc.stdout + proc.stderr).splitlines() if "Error while reading" in l]
    if unread:
        raise ToolError(f"magic could not read the GDS: {unread[0].strip()}; see "
                        f"{workdir / (name + '.log')}")
    return proc


def tagged(stdout: str, key: str) -> list[str]:
    """Payloads of the lines ``ESTREL_<key> payload`` printed by a script."""
    head = f"{TAG}_{key} "
    return [line[len(head):] for line in stdout.splitlines() if line.startswith(head)]
