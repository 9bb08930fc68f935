# ----------------------------------------------------------------------
# test_generate.py    Generators drawn to GDS by the build's driver
# ----------------------------------------------------------------------

import json
import pathlib
import re
import time

import pytest

from glean import generate

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template_file(template, tmp_path_factory):
    path = tmp_path_factory.mktemp("template") / "template.json"
    path.write_text(json.dumps(template))
    return str(path)


def run(generator, out, template_file):
    return generate.main([str(generator), str(out), "--template", template_file])


def test_rebuild_a_second_later_is_byte_for_byte_the_same(template_file, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    assert run(ROOT / "cells" / "glean_tiehl.py", first, template_file) == 0
    time.sleep(1.1)
    assert run(ROOT / "cells" / "glean_tiehl.py", second, template_file) == 0
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("text, message", [
    (None,                                       "no such generator"),
    ("def draw(template:\n",                     "cannot load the generator"),
    ("import glean.nokit\n",                     "cannot load the generator"),
    ("SITES = 1\n",                              "the generator has no draw\\(template\\)"),
    ("from glean.cell import Cell\n\n"
     "def draw(template):\n"
     "    return Cell('glean_other', 1, template)\n", "draws glean_other, not glean_probe"),
], ids=["missing", "garbled", "bad_import", "no_draw", "wrong_name"])
def test_bad_generator_fails_naming_it(template_file, tmp_path, capsys, text, message):
    generator = tmp_path / "glean_probe.py"
    if text is not None:
        generator.write_text(text)
    out = tmp_path / "glean_probe.gds"
    assert run(generator, out, template_file) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"generate: {generator}: ")
    assert re.search(message, error)
    assert not out.exists()


def test_missing_template_fails(tmp_path, capsys):
    assert run(ROOT / "cells" / "glean_fill_1.py", tmp_path / "fill.gds",
               str(tmp_path / "absent.json")) == 1
    assert "cannot read the template" in capsys.readouterr().err


def test_route_failure_fails_naming_the_generator(template_file, tmp_path, capsys):
    # B's gate pad between two diffusions of A finds no position clear of them
    generator = tmp_path / "glean_probe.py"
    generator.write_text(
        "from glean.place import Diff, Gate, RowCell\n\n"
        "def draw(template):\n"
        "    slots = [Diff('A', 'A'), Gate('B', 'B', 450, 300), Diff('A', 'A')]\n"
        "    return RowCell('glean_probe', 3, slots, 330, ['A', 'B', 'Q'], template).build()\n")
    assert run(generator, tmp_path / "glean_probe.gds", template_file) == 1
    assert capsys.readouterr().err.startswith(f"generate: {generator}: no route in ")
