# ----------------------------------------------------------------------
# test_make.py    The template rebuilt or refused when the kit changes
# ----------------------------------------------------------------------

import json
import os
import pathlib
import shutil
import subprocess

import pytest

from glean import template as kit_template

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def kit_root(tmp_path_factory, pdk_root):
    """A PDK root that holds a copy of each kit file the template reads."""
    root = tmp_path_factory.mktemp("kit_root")
    for relative in kit_template.FILES.values():
        target = root / kit_template.KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(os.path.join(pdk_root, kit_template.KIT, relative), target)
    return root


@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile, the package and the limits that give the corners,
    with nothing built."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "glean.limits.toml", tmp_path / "signoff")
    shutil.copytree(ROOT / "glean", tmp_path / "glean",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def make(folder, root):
    environment = dict(os.environ, PDK_ROOT=str(root), PYTHONPATH=str(folder))
    return subprocess.run(["make", "build/template.json", f"PDK_ROOT={root}"], cwd=folder,
                          env=environment, capture_output=True, text=True)


def built_from(folder):
    return json.loads((folder / "build" / "template.json").read_text())["pdk_root"]


def test_template_of_the_same_kit_is_up_to_date(tree, kit_root):
    assert make(tree, kit_root).returncode == 0
    again = make(tree, kit_root)
    assert again.returncode == 0, again.stderr
    assert "glean.template --out" not in again.stdout


def test_another_kit_rebuilds_the_template(tree, kit_root, tmp_path_factory):
    assert make(tree, kit_root).returncode == 0
    other = tmp_path_factory.mktemp("other_root")
    shutil.copytree(kit_root / kit_template.KIT, other / kit_template.KIT)
    result = make(tree, other)
    assert result.returncode == 0, result.stderr
    assert "glean.template --out build/template.json" in result.stdout
    assert built_from(tree) == str(other)


def test_changed_kit_file_rebuilds_the_template(tree, kit_root):
    assert make(tree, kit_root).returncode == 0
    built = os.stat(tree / "build" / "template.json").st_mtime
    rules = kit_root / kit_template.KIT / kit_template.FILES["rules"]
    os.utime(rules, (built + 10, built + 10))
    result = make(tree, kit_root)
    assert result.returncode == 0, result.stderr
    assert "glean.template --out build/template.json" in result.stdout


def test_missing_kit_fails_naming_the_file(tree, kit_root, tmp_path_factory):
    assert make(tree, kit_root).returncode == 0
    nokit = tmp_path_factory.mktemp("nokit")
    result = make(tree, nokit)
    assert result.returncode != 0
    assert f"{nokit}/{kit_template.KIT}/" in result.stderr


def test_missing_kit_file_fails(tree, kit_root):
    assert make(tree, kit_root).returncode == 0
    os.remove(kit_root / kit_template.KIT / kit_template.FILES["layer_map"])
    result = make(tree, kit_root)
    assert result.returncode != 0
    assert "sg13g2.lyp" in result.stderr
