# ----------------------------------------------------------------------
# conftest.py    Shared kit, template and case fixtures
# ----------------------------------------------------------------------

import importlib
import os

import pytest

from glean import template as kit_template
from glean.primitives import Rules

CASES  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PROBES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "probes")

# kit paths, independently joined
KIT_FILES = {
    "stdcell_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tech_lef":    "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "stdcell_gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "rules":       "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "layer_map":   "libs.tech/klayout/tech/sg13g2.lyp",
}


@pytest.fixture(scope="session")
def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def kit(pdk_root):
    paths = {key: os.path.join(pdk_root, "ihp-sg13g2", relative)
             for key, relative in KIT_FILES.items()}
    for path in paths.values():
        assert os.path.isfile(path), f"kit file missing: {path}"
    return paths


@pytest.fixture(scope="session")
def template(pdk_root):
    return kit_template.read_template(pdk_root)


@pytest.fixture(scope="session")
def rules(template):
    return Rules(template)


@pytest.fixture(scope="session")
def case():
    def path(name):
        found = os.path.join(CASES, name)
        assert os.path.isfile(found), f"test case missing: {found}"
        return found
    return path


@pytest.fixture
def common(monkeypatch):
    monkeypatch.syspath_prepend(PROBES)
    return importlib.import_module("common")
