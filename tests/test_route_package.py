# ----------------------------------------------------------------------
# test_route_package.py    Router modules in phase order, each short
# ----------------------------------------------------------------------

import ast
import pathlib

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "glean" / "route"
PHASES  = ["nets", "geometry", "branches", "channel", "cuts", "assign", "metal2", "pins",
           "draw", "check", "router"]
LONGEST = 300


def imported_phases(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module.startswith("glean.route."):
                found.add(node.module.split(".")[2])
            elif node.module == "glean.route":
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[2] for alias in node.names
                         if alias.name.startswith("glean.route."))
    return found


def test_every_module_is_a_listed_phase():
    modules = {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}
    assert modules == set(PHASES)


@pytest.mark.parametrize("phase", PHASES)
def test_phase_imports_only_phases_before_it(phase):
    before = set(PHASES[:PHASES.index(phase)])
    assert imported_phases(PACKAGE / f"{phase}.py") <= before


@pytest.mark.parametrize("phase", PHASES)
def test_phase_is_short(phase):
    assert len((PACKAGE / f"{phase}.py").read_text().splitlines()) <= LONGEST


def test_a_later_import_is_found(tmp_path):
    # the check itself: a module that imports a later phase is caught
    module = tmp_path / "nets.py"
    module.write_text("from glean.route.draw import draw\nimport glean.route.check\n")
    assert imported_phases(module) == {"draw", "check"}
