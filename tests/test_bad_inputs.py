"""Bad inputs get a clear error and leave the committed views (cells/, lib/) untouched."""
from __future__ import annotations

import dataclasses

import pytest

from estrel import CELLS, LIB, build, kit
from estrel.cells import library


def committed_views() -> dict:
    return {p: p.read_bytes() for d in (CELLS, LIB, build.COST_REPORT.parent)
            for p in sorted(d.rglob("*")) if p.is_file()}


@pytest.fixture
def staged_elsewhere(monkeypatch, tmp_path):
    """The build writes its GDS and staging into tmp_path; cells/ and lib/ are the real ones."""
    monkeypatch.setattr(build, "GDS_DIR", tmp_path / "gds")
    monkeypatch.setattr(build, "STAGING", tmp_path / "staging")
    before = committed_views()
    yield tmp_path
    assert committed_views() == before, "a failed build changed the committed views"


def test_bad_weight_vector_is_refused():
    from estrel.cells import check_threshold
    for w, t in (((1, 1, -1), 2), ((1, 1, 1), 4), ((1, 1, 1), 0), ((1, 1.5, 1), 2)):
        with pytest.raises(ValueError, match="threshold|positive"):
            check_threshold(w, t)
    cell = library()[0]
    with pytest.raises(ValueError, match="no threshold function"):
        dataclasses.replace(cell, threshold=4)       # A+B+C >= 4 is never true
    with pytest.raises(ValueError, match="positive"):
        dataclasses.replace(cell, weights=(1, 1, -1))


def test_corrupt_gds_stops_the_build(staged_elsewhere, monkeypatch, capsys):
    def garbage(cell, out):
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_bytes(b"\x00\x06\x00\x02 not a GDS stream")
        return out
    monkeypatch.setattr(build, "write_gds", garbage)
    assert build.main(["library"]) == 1
    assert "corrupt GDS" in capsys.readouterr().err


def test_missing_tool_stops_the_build(staged_elsewhere, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(staged_elsewhere / "empty_path"))
    assert build.main(["library"]) == 1
    err = capsys.readouterr().err
    assert "missing tool" in err and "magic" in err


def test_check_of_committed_views_commits_nothing(staged_elsewhere, capsys):
    assert build.main(["library", "--check-committed"]) == 1
    assert "--check-committed needs --no-commit" in capsys.readouterr().err


def test_check_needs_a_readable_committed_liberty(tmp_path):
    """The check of committed setup/hold values reads the committed Liberty: a missing file,
    one that does not parse, one whose tables have other indices or lack a table are each a
    clear error."""
    from estrel.signoff.characterize_cell import committed_constraints, committed_liberty
    cell = library()[0]
    with pytest.raises(FileNotFoundError, match="no committed Liberty"):
        committed_constraints(cell, tmp_path / "none.lib")
    text = committed_liberty(cell).read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        committed_constraints(cell, cut)
    other = tmp_path / "other.lib"
    other.write_text(text.replace('index_2 ("0.010000, 0.050000, 1.500000")',
                                  'index_2 ("0.010000, 0.500000, 1.500000")', 1))
    with pytest.raises(ValueError, match="indices"):
        committed_constraints(cell, other)
    lacking = tmp_path / "lacking.lib"
    lacking.write_text(text.replace('timing_type : "hold_rising";', 'timing_type : "hold_falling";', 1))
    with pytest.raises(KeyError, match="no hold"):
        committed_constraints(cell, lacking)
