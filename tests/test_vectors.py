"""The vector files of tests/cases are complete functional checks of the cells that use them.

Each cell's vectors come from its function (estrel.signoff.sim.VECTOR_FILES, keyed by the
threshold function), and every file must

* apply all 2^n input combinations,
* make Q rise and fall,
* apply every tie-boundary combination (weighted sum T and T - 1) right after a vector of the
  opposite result, so a cell that fails to decide at the smallest margin cannot pass by
  keeping its previous Q.

The check itself is shown to fail on deliberately bad lists.
"""
from __future__ import annotations

from itertools import product

import pytest

from estrel.cells import MAJ3, ThresholdFunction, library
from estrel.signoff.sim import VECTOR_FILES, read_vectors, vector_faults, vectors_file

NAMES = [c.name for c in library()]


@pytest.mark.parametrize("name", NAMES)
def test_cell_vectors_are_complete(name):
    cell = next(c for c in library() if c.name == name)
    path = vectors_file(cell.fn)
    assert path.is_file(), path
    assert vector_faults(read_vectors(path, cell.fn), cell.fn) == []


@pytest.mark.parametrize("name", NAMES)
def test_stage1_uses_the_same_file(name):
    """The post-layout check of stage 1 reads the file this check judged."""
    from test_central_cells import CENTRAL, vectors_for
    cell = next(c for c in library() if c.name == name)
    if name in CENTRAL:
        assert vectors_for(cell) == vectors_file(cell.fn)


def test_every_listed_file_is_complete():
    for fn, path in VECTOR_FILES.items():
        assert vector_faults(read_vectors(path, fn), fn) == [], path


def test_function_without_a_file_is_an_error():
    with pytest.raises(KeyError, match="no vector file for 2A \\+ B \\+ C >= 3"):
        vectors_file(ThresholdFunction(("A", "B", "C"), (2, 1, 1), 3))


GOOD = read_vectors(vectors_file(MAJ3), MAJ3)


def test_check_accepts_the_majority_file():
    assert vector_faults(GOOD, MAJ3) == []


@pytest.mark.parametrize("bad,fault", [
    # a combination left out
    (GOOD[:-1], "1 of 8 input combinations never applied, e.g. [(1, 1, 1)]"),
    # counting order: 001 (sum T - 1) comes right after 000, a result 0 like its own
    (sorted(GOOD), "tie-boundary vector (0, 0, 1) (sum 1) never follows a vector of the opposite result"),
    # results grouped: Q rises once and never falls
    (sorted(GOOD, key=lambda v: (MAJ3(*v), v)), "Q never falls"),
    # a vector of the wrong width
    ([*GOOD[:3], (1, 0)], "vector 3 (1, 0): 2 bits for 3 inputs"),
])
def test_check_catches_bad_lists(bad, fault):
    faults = vector_faults(bad, MAJ3)
    assert fault in faults, faults


def test_tie_vector_after_the_same_result_is_caught():
    # 110 (sum 2 = T) right after 111: it no longer follows a result 0 anywhere
    moved = [(0, 0, 0), (1, 1, 1), (1, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0)]
    assert sorted(moved) == sorted(GOOD)
    assert vector_faults(moved, MAJ3) == [
        "tie-boundary vector (1, 1, 0) (sum 2) never follows a vector of the opposite result"]


def test_weighted_and_five_input_functions():
    w211 = ThresholdFunction(("A", "B", "C"), (2, 1, 1), 3)
    # ties: sum T = 3 (110, 101) and T - 1 = 2 (100, 011), each after the opposite result
    good = [(0, 0, 0), (1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 0, 0), (1, 1, 1), (0, 1, 0), (0, 0, 1)]
    assert vector_faults(good, w211) == []
    # 110 after 111, a result 1 like its own
    after_same = [(0, 0, 0), (1, 1, 1), (1, 1, 0), (0, 1, 1), (1, 0, 1), (1, 0, 0), (0, 1, 0), (0, 0, 1)]
    assert vector_faults(after_same, w211) == [
        "tie-boundary vector (1, 1, 0) (sum 3) never follows a vector of the opposite result"]
    maj5 = ThresholdFunction(tuple("ABCDE"), (1,) * 5, 3)
    every = list(product((0, 1), repeat=5))
    faults = vector_faults(every, maj5)       # counting order: complete, but ties follow equals
    assert faults and all("never follows" in f for f in faults)
