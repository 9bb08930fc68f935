# ----------------------------------------------------------------------
# test_platform.py    Flow platform's track file and configuration
# ----------------------------------------------------------------------

import os

import pytest

from glean import platform
from glean.platform import PlatformError

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------
# Track file
# ----------------------------------------------------------------------

def test_shipped_track_file_reverses_the_lef_pitches():
    tracks = platform.read_tracks(os.path.join(platform.platform_dir(FLOW_HOME),
                                               platform.TRACKS_FILE))

    # the technology LEF gives Metal1 0.42 um and Metal2 0.48 um
    assert tracks["Metal2"] == {"x_offset": 0.0, "x_pitch": 0.42, "y_offset": 0.0, "y_pitch": 0.42}
    assert tracks["Metal1"]["y_pitch"] == 0.48


def test_track_lines_in_any_option_order(tmp_path):
    path = write(tmp_path, "make_tracks.tcl",
                 "# tracks\n\nmake_tracks Metal2 -x_pitch 0.42 -y_pitch 0.42 -x_offset 0.01 "
                 "-y_offset 0\n")

    assert platform.read_tracks(path)["Metal2"]["x_offset"] == 0.01


@pytest.mark.parametrize("text, message", [
    ("make_tracks Metal2 -x_offset 0 -x_pitch 0.42 -y_offset 0\n", "needs each of"),
    ("make_tracks Metal2 -x_offset 0 -x_pitch 0.42 -y_offset 0 -x_pitch 0.48\n", "needs each of"),
    ("make_tracks Metal2 -x_offset 0 -x_pitch 0 -y_offset 0 -y_pitch 0.42\n", "x_pitch of 0"),
    ("make_tracks Metal2 -x_offset 0 -x_pitch abc -y_offset 0 -y_pitch 0.42\n", "not a number"),
    ("set pitch 0.42\n", "not a make_tracks line"),
    ("make_tracks Metal2 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42\n" * 2,
     "given twice"),
    ("# nothing\n", "no make_tracks line"),
])
def test_garbled_track_file_fails_naming_it(tmp_path, text, message):
    path = write(tmp_path, "make_tracks.tcl", text)

    with pytest.raises(PlatformError, match=message) as error:
        platform.read_tracks(path)
    assert path in str(error.value)


def test_missing_track_file_fails_naming_it(tmp_path):
    path = str(tmp_path / "make_tracks.tcl")

    with pytest.raises(PlatformError, match="cannot read") as error:
        platform.read_tracks(path)
    assert path in str(error.value)


# ----------------------------------------------------------------------
# Configuration and phases
# ----------------------------------------------------------------------

def test_config_values_without_comments(tmp_path):
    path = write(tmp_path, "config.mk", "export CORE_MARGIN ?= 17.5  # um\n"
                                        "export PLACE_SITE = CoreSite\nexport OTHER = 1\n")

    assert platform.read_config(path, ("PLACE_SITE", "CORE_MARGIN")) == \
        {"PLACE_SITE": "CoreSite", "CORE_MARGIN": "17.5"}


@pytest.mark.parametrize("text, message", [
    ("export PLACE_SITE = CoreSite\n", "no value for CORE_MARGIN"),
    ("export PLACE_SITE = CoreSite\nexport CORE_MARGIN ?=\n", "no value for CORE_MARGIN"),
    ("export PLACE_SITE = A\nexport PLACE_SITE = B\nexport CORE_MARGIN = 1\n", "set twice"),
])
def test_config_missing_or_twice_fails(tmp_path, text, message):
    path = write(tmp_path, "config.mk", text)

    with pytest.raises(PlatformError, match=message):
        platform.read_config(path, ("PLACE_SITE", "CORE_MARGIN"))


@pytest.mark.parametrize("pitch, site, grid", [
    (0.42, 0.48, (0.06, 7)),
    (0.48, 0.42, (0.06, 8)),
    (0.48, 0.48, (0.48, 1)),
])
def test_phase_grid(pitch, site, grid):
    assert platform.phase_grid(pitch, site) == grid


def test_phase_grid_refuses_no_pitch():
    with pytest.raises(PlatformError):
        platform.phase_grid(0, 0.48)


def test_platform_read_from_the_flow():
    found = platform.read_platform(FLOW_HOME)

    assert (found["site"], found["core_margin"]) == ("CoreSite", 17.5)
    assert found["tracks"]["Metal2"]["x_pitch"] == 0.42


@pytest.mark.parametrize("flow_home, message", [("", "FLOW_HOME is not set"),
                                                 ("nokit", "no ihp-sg13g2 platform")])
def test_no_platform_fails(tmp_path, flow_home, message):
    home = str(tmp_path / flow_home) if flow_home else ""

    with pytest.raises(PlatformError, match=message):
        platform.read_platform(home)


# ----------------------------------------------------------------------
# Files the configuration names
# ----------------------------------------------------------------------

def test_config_files_of_the_shipped_platform():
    files = platform.config_files(FLOW_HOME, ("PDN_TCL", "TECH_LEF"))
    folder = platform.platform_dir(FLOW_HOME)
    assert files == {"PDN_TCL": os.path.join(os.path.abspath(folder), "pdn.tcl"),
                     "TECH_LEF": os.path.join(os.path.abspath(folder), "lef", "sg13g2_tech.lef")}


def fake_platform(tmp_path, line):
    folder = tmp_path / "platforms" / "ihp-sg13g2"
    folder.mkdir(parents=True)
    (folder / "config.mk").write_text(line + "\n")
    return str(tmp_path), folder


def test_config_file_with_another_make_variable_fails(tmp_path):
    flow_home, _ = fake_platform(tmp_path, "export PDN_TCL ?= $(DESIGN_HOME)/pdn.tcl")
    with pytest.raises(PlatformError, match="names a make variable other than PLATFORM_DIR"):
        platform.config_files(flow_home, ("PDN_TCL",))


def test_config_file_that_does_not_exist_fails(tmp_path):
    flow_home, folder = fake_platform(tmp_path, "export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl")
    with pytest.raises(PlatformError, match="the platform's PDN_TCL does not exist"):
        platform.config_files(flow_home, ("PDN_TCL",))
    (folder / "pdn.tcl").write_text("")
    assert platform.config_files(flow_home, ("PDN_TCL",)) == \
        {"PDN_TCL": str((folder / "pdn.tcl").resolve())}
