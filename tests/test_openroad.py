# ----------------------------------------------------------------------
# test_openroad.py    Tagged lines of an OpenROAD run's output
# ----------------------------------------------------------------------

import re

import pytest

from glean import openroad

FORMS = {"dbu": re.compile(r"TAG dbu (\d+)"), "end": re.compile(r"TAG end")}


class Refused(ValueError):
    pass


def read(lines):
    return list(openroad.tagged_lines(lines, "run.log", "TAG", FORMS, Refused))


def test_tagged_and_other_lines():
    rows = read(["[INFO ORD-0030] Using 1 thread(s).", "TAG dbu 1000", "TAG end"])
    assert [(where, kind) for where, _, kind, _ in rows] == \
        [("run.log:1", None), ("run.log:2", "dbu"), ("run.log:3", "end")]
    assert rows[1][3].group(1) == "1000"


@pytest.mark.parametrize("lines, message", [
    (["TAG dbu many"], r"run\.log:1: cannot read 'TAG dbu many'"),
    (["TAG width 3"], r"run\.log:1: cannot read 'TAG width 3'"),
    (["TAG"], r"run\.log:1: cannot read 'TAG'"),
    (["TAG end", "TAG dbu 1000"], r"run\.log:2: output after TAG end: 'TAG dbu 1000'"),
    (["TAG end", "TAG end"], r"run\.log:2: output after TAG end"),
])
def test_garbled_tagged_lines_fail(lines, message):
    with pytest.raises(Refused, match=message):
        read(lines)


def test_an_untagged_line_after_the_end_passes():
    assert read(["TAG end", "Elapsed time: 0:01"])[-1][2] is None
