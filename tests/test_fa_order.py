# ----------------------------------------------------------------------
# test_fa_order.py    The adder order search's scores and climb
# ----------------------------------------------------------------------

import importlib

import pytest


@pytest.fixture
def search(common):
    return importlib.import_module("fa_order")


# ----------------------------------------------------------------------
# The two stages of the search
# ----------------------------------------------------------------------

def test_density_score_by_hand(search, template, monkeypatch):
    # a stand-in table: columns 3 over 2 (1 over), 5 over 4 (1 over) and 2 over 4
    # give the most 1, the sum 2; the width is the placement's
    table = [(1000, ["A", "B", "C"], 2), (2000, ["A", "B", "C", "D", "E"], 4),
             (3000, ["A", "B"], 4)]
    monkeypatch.setattr(search.RowCell, "density", lambda self: table)
    order = [(sub, 0, False) for sub in search.SUBGATES["glean_fa_1"]]
    value = search.density("glean_fa_1", order, template)
    width = search.placed("glean_fa_1", order, template).placement.right
    assert value == (1, 2, width)

    # the worst column found whichever side it lies on
    monkeypatch.setattr(search.RowCell, "density", lambda self: table[::-1])
    assert search.density("glean_fa_1", order, template) == (1, 2, width)


class Moves:
    """A stand-in generator for neighbour(): always swaps the first two sub-gates."""

    def randrange(self, *args):
        return 0

    def sample(self, population, count):
        return [0, 1]


def test_climb_keeps_a_move_that_does_not_worsen(search):
    order = [("a", 0, False), ("b", 0, False)]
    values = iter([5, 5, 4])
    seen = []

    def measure(candidate):
        seen.append([sub for sub, _, _ in candidate])
        return next(values)

    search.SUBGATES["t"] = {"a": [{}], "b": [{}]}
    try:
        found, value, tried = search.climb("t", order, 6, measure, 3, Moves())
    finally:
        del search.SUBGATES["t"]
    # each move swaps the pair; 5 and 5 are kept (not worse), then 4
    assert value == 4
    assert tried == 3
    assert seen == [["b", "a"], ["a", "b"], ["b", "a"]]
    assert [sub for sub, _, _ in found] == ["b", "a"]


def test_climb_rejects_a_worse_move_and_stops_when_told(search):
    order = [("a", 0, False), ("b", 0, False)]
    search.SUBGATES["t"] = {"a": [{}], "b": [{}]}
    try:
        found, value, tried = search.climb("t", order, 3, lambda candidate: 7, 2, Moves())
        assert (found, value, tried) == (order, 3, 2)
        values = iter([0, 9])
        found, value, tried = search.climb("t", order, 3, lambda candidate: next(values), 5,
                                           Moves(), stop=lambda v: v == 0)
        assert value == 0 and [sub for sub, _, _ in found] == ["b", "a"]
        assert tried == 1
    finally:
        del search.SUBGATES["t"]
