"""Where the process kit and the flow live, and the one error for a missing kit.

Every tool step asks this module for paths, so a run against an unknown or
missing kit stops at once with a message that starts with ``nokit``.
"""
from __future__ import annotations

import os
import shutil
from functools import cache
from pathlib import Path

PDK = "sky130A"
# The one model library every simulation of the project loads (relative to PDK_ROOT), and
# the ngspice settings it needs.  The kit holds two: this "combined" library (s8 and
# continuous models) is written for HSPICE and needs ngbehavior=hsa; the kit's other one,
# libs.tech/ngspice/sky130.lib.spice, is an older set that gives other figures.  Every
# figure of the views and reports comes from this file, and each names it
# (:func:`models_named`).
SPICE_LIB = f"{PDK}/libs.tech/combined/sky130.lib.spice"
OTHER_SPICE_LIB = f"{PDK}/libs.tech/ngspice/sky130.lib.spice"
NGSPICE_SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck")
# how a datasheet says the other library is not the source of its figures
OTHER_NOT_USED = f"No figure comes from the kit's other model library, $PDK_ROOT/{OTHER_SPICE_LIB}."


class NoKit(RuntimeError):
    """The SKY130 kit (or a tool of the flow) is not where the environment says."""


@cache
def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tech = Path(root) / PDK
    # These files are what every later step reads; if one is missing the kit is unknown.
    needed = [
        "libs.tech/magic/sky130A.magicrc",
        "libs.tech/magic/sky130A.tech",
        "libs.tech/netgen/sky130A_setup.tcl",
        "libs.tech/klayout/drc/sky130A_mr.drc",
        SPICE_LIB.split("/", 1)[1],
        "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    ]
    missing = [n for n in needed if not (tech / n).is_file()]
    if missing:
        raise NoKit(
            f"nokit: PDK_ROOT={root} holds no usable {PDK} kit "
            f"(missing {', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''})"
        )
    return Path(root)


def tech_dir() -> Path:
    return pdk_root() / PDK / "libs.tech"


def hd_dir() -> Path:
    return pdk_root() / PDK / "libs.ref" / "sky130_fd_sc_hd"


def magicrc() -> Path:
    return tech_dir() / "magic" / "sky130A.magicrc"


def netgen_setup() -> Path:
    return tech_dir() / "netgen" / "sky130A_setup.tcl"


def klayout_deck() -> Path:
    return tech_dir() / "klayout" / "drc" / "sky130A_mr.drc"


def spice_lib() -> Path:
    return pdk_root() / SPICE_LIB


def models_named(corners: str) -> str:
    """The models a figure comes from, as every view and report names them: the library
    file under $PDK_ROOT, its section(s) ``corners`` and the ngspice settings it needs."""
    return (f"models $PDK_ROOT/{SPICE_LIB} (section {corners}; ngspice .spiceinit: "
            f"{'; '.join(NGSPICE_SETTINGS)})")


def models_faults(text: str, corner: str) -> list[str]:
    """What keeps ``text`` (a view or a report of figures made at ``corner``) from naming
    the models its figures come from, as :func:`models_named` writes it (line breaks and
    runs of spaces read as one space), and any mention of the kit's other library besides
    :data:`OTHER_NOT_USED`."""
    flat = " ".join(text.split())
    faults = [] if models_named(corner) in flat else [
        f"does not name the models: {models_named(corner)!r}"]
    other = OTHER_SPICE_LIB.split("/", 1)[1]
    uses = flat.count(other) - flat.count(OTHER_NOT_USED)
    if uses:
        faults.append(f"names the kit's other model library, {other}, {uses} time(s)")
    return faults


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "platforms" / "sky130hd").is_dir():
        raise NoKit(f"nokit: FLOW_HOME={home} has no platforms/sky130hd")
    return home


def tool(name: str) -> str:
    """Absolute path of a command-line tool, or a clear error if it is missing."""
    path = shutil.which(name)
    if path is None:
        raise NoKit(f"missing tool: '{name}' is not on PATH")
    return path
