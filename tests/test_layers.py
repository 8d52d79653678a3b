"""Stage 1: the layers of estrel/ and no import circle.

The package reads in layers, each importing only from its own layer and the layers below:

    base < tech < circuits < layout < cells < sign-off / views < build / block < ci

(base: the paths, the kit, running a tool).  Every import of estrel/ is read with ``ast``,
at module level and inside functions, relative ones resolved; importing a module also runs
the packages above it (``estrel.signoff.sim`` runs estrel/signoff/__init__.py), so those count
as imported too.  An import of a higher layer fails, and so does any circle, within one layer
as well.  A module that no layer holds fails (a new module is placed here first), as does an
import that cannot be resolved.  The scan itself is tried on small packages written to a
temporary folder: an import one layer up and a planted circle must be caught, an import
within the layer and one down must pass.
"""
from __future__ import annotations

import ast
import textwrap
from graphlib import CycleError, TopologicalSorter
from pathlib import Path

import pytest

ESTREL = Path(__file__).resolve().parents[1] / "estrel"

# lowest first; a module belongs to the layer of the longest name that is the module or a
# package above it, except the top package (estrel), which names only itself
LAYERS: list[tuple[str, tuple[str, ...]]] = [
    ("base", ("estrel", "estrel.kit", "estrel.run")),
    ("tech", ("estrel.tech",)),
    ("circuits", ("estrel.circuits",)),
    ("layout", ("estrel.layout",)),
    ("cells", ("estrel.cells",)),
    ("sign-off / views", ("estrel.signoff", "estrel.views")),
    ("build / block", ("estrel.build", "estrel.block")),
    # PENDING.md's checks ask which tests CI runs (estrel.ci.STAGES)
    ("ci", ("estrel.ci", "estrel.pending")),
]


class ScanError(Exception):
    """An import the scan cannot place: the check cannot run, so it fails."""


def modules(root: Path) -> dict[str, Path | None]:
    """{dotted name: file} of every module of the package in ``root`` (a package's
    __init__.py under the package's name; a folder without one, a namespace package that
    runs nothing, with None)."""
    out: dict[str, Path | None] = {}
    for path in sorted(root.rglob("*.py")):
        parts = (root.name, *path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = path
        for k in range(1, len(parts)):
            out.setdefault(".".join(parts[:k]), None)
    return out


def _ancestors(name: str) -> list[str]:
    parts = name.split(".")
    return [".".join(parts[:k]) for k in range(1, len(parts))]


def imports(name: str, mods: dict[str, Path | None]) -> list[tuple[str, int]]:
    """(module of the package, line) for every import in module ``name``, the packages each
    import runs on the way included; imports of other packages are left out."""
    top = name.split(".")[0]
    path = mods[name]
    if path is None:
        return []
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found: list[tuple[str, int]] = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        where = f"{name}:{getattr(node, 'lineno', '?')}"
        if isinstance(node, ast.Import):
            names = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(here):
                    raise ScanError(f"{where}: relative import beyond the top package")
                base = ".".join(here[:len(here) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module or ""
            # ``from pkg import mod`` loads pkg.mod; ``from pkg import NAME`` loads pkg
            names = [f"{base}.{a.name}" if f"{base}.{a.name}" in mods else base for a in node.names]
        else:
            continue
        for target in names:
            if target.split(".")[0] != top:
                continue
            if target not in mods:
                raise ScanError(f"{where}: no module {target}")
            for m in (*_ancestors(target), target):
                if m != name and m not in _ancestors(name):
                    found.append((m, node.lineno))
    return found


def graph(root: Path) -> dict[str, dict[str, int]]:
    """{module: {imported module: first line}} of the package in ``root``."""
    mods = modules(root)
    out: dict[str, dict[str, int]] = {}
    for name in mods:
        edges: dict[str, int] = {}
        for target, line in imports(name, mods):
            edges[target] = min(line, edges.get(target, line))
        out[name] = edges
    return out


def layer_of(name: str, layers) -> int | None:
    best = None
    for k, (_, prefixes) in enumerate(layers):
        for p in prefixes:
            holds = name == p or ("." in p and name.startswith(p + "."))
            if holds and (best is None or len(p) > best[1]):
                best = (k, len(p))
    return None if best is None else best[0]


def unplaced(g: dict[str, dict[str, int]], layers) -> list[str]:
    return sorted(m for m in g if layer_of(m, layers) is None)


def climbing(g: dict[str, dict[str, int]], layers) -> list[str]:
    """Every import of a module of a higher layer, as a line of the failure message."""
    out = []
    for name, edges in sorted(g.items()):
        for target, line in sorted(edges.items()):
            a, b = layer_of(name, layers), layer_of(target, layers)
            if a is not None and b is not None and b > a:
                out.append(f"{name}:{line} ({layers[a][0]}) imports {target} ({layers[b][0]})")
    return out


def circles(g: dict[str, dict[str, int]]) -> list[list[str]]:
    """An import circle of ``g``, as a path in which each module imports the next, from the
    circle's first module by name back to it; empty if there is none.  graphlib finds one
    circle at a time: once it is broken, the next run shows the next."""
    try:
        TopologicalSorter(g).prepare()
    except CycleError as exc:
        # args[1]: each node a predecessor of the next, here each module imported by the
        # next (g maps a module to what it imports); reversed, each imports the next
        loop = exc.args[1][:0:-1]
        k = loop.index(min(loop))
        loop = loop[k:] + loop[:k]
        return [[*loop, loop[0]]]
    return []


# ----------------------------------------------------------------------------- estrel/
@pytest.fixture(scope="module")
def estrel_graph():
    return graph(ESTREL)


def test_the_scan_reads_estrel(estrel_graph):
    # the scan must see the package and imports known to be there; an empty graph passes nothing
    assert "estrel.ci" in estrel_graph and "estrel.tech.template" in estrel_graph
    assert "estrel.cells" in estrel_graph["estrel.build"]
    assert "estrel.signoff.extract" in estrel_graph["estrel.signoff.sim"]       # relative
    assert "estrel.layout.gds" in estrel_graph["estrel.signoff.pulsed_latch"]   # in a function


def test_every_module_has_a_layer(estrel_graph):
    assert not unplaced(estrel_graph, LAYERS), (
        f"modules in no layer (place them in LAYERS): {unplaced(estrel_graph, LAYERS)}")


def test_no_import_climbs_a_layer(estrel_graph):
    bad = climbing(estrel_graph, LAYERS)
    assert not bad, "imports of a higher layer:\n" + "\n".join(bad)


def test_no_import_circle(estrel_graph):
    found = circles(estrel_graph)
    assert not found, "import circle (each module imports the next): " + " -> ".join(
        f"{m}:{estrel_graph[m][n]}" for m, n in zip(found[0], found[0][1:])) + f" -> {found[0][0]}"


# ----------------------------------------------------------------------------- the scan tried
FAKE_LAYERS = [("low", ("fake.low",)), ("mid", ("fake", "fake.mid")), ("high", ("fake.high",))]


def _package(root: Path, files: dict[str, str]) -> Path:
    """The package ``fake`` under ``root``: {path inside it: source}; every folder a package."""
    pkg = root / "fake"
    for rel, src in {"__init__.py": "", "low/__init__.py": "", "mid/__init__.py": "",
                     "high/__init__.py": "", **files}.items():
        (pkg / rel).parent.mkdir(parents=True, exist_ok=True)
        (pkg / rel).write_text(textwrap.dedent(src))
    return pkg


# mid.a imports mid.b (same layer), low.c (one down) and the package's own names: a chain
# with no way back, every import allowed
ALLOWED = {
    "mid/a.py": """\
        from fake import mid
        from . import b
        from ..low.c import f

        def g():
            import fake.low.c as c
            return c.f()
        """,
    "mid/b.py": "from fake.low import c\n",
    "low/c.py": "import os\n\ndef f():\n    return os.sep\n",
}


def test_scan_passes_imports_within_and_down(tmp_path):
    g = graph(_package(tmp_path, ALLOWED))
    assert g["fake.mid.a"].keys() == {"fake.mid.b", "fake.low", "fake.low.c"}
    assert unplaced(g, FAKE_LAYERS) == []
    assert climbing(g, FAKE_LAYERS) == []
    assert circles(g) == []


def test_scan_catches_an_import_one_layer_up(tmp_path):
    # low.c imports mid.b inside a function: no circle (mid.b no longer imports low.c)
    g = graph(_package(tmp_path, {**ALLOWED, "mid/b.py": "X = 1\n",
                                  "low/c.py": "def f():\n    from ..mid.b import X\n    return X\n"}))
    assert climbing(g, FAKE_LAYERS) == [
        "fake.low.c:2 (low) imports fake.mid (mid)",
        "fake.low.c:2 (low) imports fake.mid.b (mid)"]
    assert circles(g) == []


def test_scan_catches_a_planted_circle_within_a_layer(tmp_path):
    # mid.b imports mid.a inside a function: a -> b -> a, every import within the layer
    g = graph(_package(tmp_path, {**ALLOWED, "mid/b.py": """\
        from fake.low import c

        def h():
            from .a import g
            return g()
        """}))
    assert climbing(g, FAKE_LAYERS) == []
    assert circles(g) == [["fake.mid.a", "fake.mid.b", "fake.mid.a"]]


def test_scan_catches_a_circle_through_a_package(tmp_path):
    # high.d imports low.c; low/__init__.py imports high.d: the circle runs through the
    # package that importing low.c runs first
    g = graph(_package(tmp_path, {**ALLOWED, "high/d.py": "from fake.low.c import f\n",
                                  "low/__init__.py": "from fake.high import d\n"}))
    assert circles(g) == [["fake.high.d", "fake.low", "fake.high.d"]]
    assert climbing(g, FAKE_LAYERS) == ["fake.low:1 (low) imports fake.high (high)",
                                        "fake.low:1 (low) imports fake.high.d (high)"]


def test_scan_fails_on_a_module_in_no_layer(tmp_path):
    g = graph(_package(tmp_path, {**ALLOWED, "other.py": "from .mid import a\n"}))
    assert unplaced(g, FAKE_LAYERS) == ["fake.other"]


@pytest.mark.parametrize("src", ["from ...up import x\n", "from fake.nowhere import x\n",
                                 "import fake.nowhere\n"])
def test_scan_fails_on_an_import_it_cannot_resolve(tmp_path, src):
    with pytest.raises(ScanError):
        graph(_package(tmp_path, {**ALLOWED, "low/c.py": src}))
