# ----------------------------------------------------------------------
# platform.py    The flow platform's tracks and floorplan settings
# ----------------------------------------------------------------------

import math
import os
import re

PLATFORM    = "ihp-sg13g2"
TRACKS_FILE = "make_tracks.tcl"
CONFIG_FILE = "config.mk"
TECH_LEF    = "lef/sg13g2_tech.lef"

TRACK_LINE  = re.compile(r"make_tracks\s+(\S+)((?:\s+-[xy]_(?:offset|pitch)\s+\S+)+)\s*")
TRACK_ITEM  = re.compile(r"-([xy]_(?:offset|pitch))\s+(\S+)")
EXPORT_LINE = re.compile(r"export\s+(\w+)\s*(\?=|:=|=)\s*(.*)")


class PlatformError(ValueError):
    """A platform file that is missing or cannot be read."""


def platform_dir(flow_home):
    """The platform's folder under the flow scripts, which must exist."""
    if not flow_home:
        raise PlatformError("FLOW_HOME is not set, so the flow platform cannot be found")
    path = os.path.join(flow_home, "platforms", PLATFORM)
    if not os.path.isdir(path):
        raise PlatformError(f"no {PLATFORM} platform: {path} does not exist")
    return path


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise PlatformError(f"{path}: cannot read ({error})") from None


def number(path, line, word):
    try:
        value = float(word)
    except ValueError:
        raise PlatformError(f"{path}:{line}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise PlatformError(f"{path}:{line}: '{word}' is not a finite number")
    return round(value, 4)


# ----------------------------------------------------------------------
# Track file
# ----------------------------------------------------------------------

def read_tracks(path):
    """Each layer's x and y offset and pitch from the platform's make_tracks.tcl.

    Every line must be a make_tracks command with all four values, a
    comment or blank, because a line that is skipped could be a track
    the block is given.
    """
    tracks = {}
    for line, text in enumerate(read_text(path).splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        match = TRACK_LINE.fullmatch(text)
        if not match:
            raise PlatformError(f"{path}:{line}: not a make_tracks line with offsets and "
                                f"pitches: '{text}'")
        layer = match.group(1)
        if layer in tracks:
            raise PlatformError(f"{path}:{line}: tracks of {layer} given twice")
        items = TRACK_ITEM.findall(match.group(2))
        values = {key: number(path, line, word) for key, word in items}
        if len(values) != len(items) or len(values) != 4:
            raise PlatformError(f"{path}:{line}: {layer} needs each of -x_offset, -x_pitch, "
                                f"-y_offset and -y_pitch once")
        for key in ("x_pitch", "y_pitch"):
            if values[key] <= 0:
                raise PlatformError(f"{path}:{line}: {layer} has a {key} of {values[key]}")
        tracks[layer] = values
    if not tracks:
        raise PlatformError(f"{path}: no make_tracks line")
    return tracks


# ----------------------------------------------------------------------
# Platform configuration
# ----------------------------------------------------------------------

def read_config(path, names):
    """The values that config.mk exports for each of names, which must all be set."""
    found = {}
    for line, text in enumerate(read_text(path).splitlines(), 1):
        match = EXPORT_LINE.fullmatch(text.strip())
        if match and match.group(1) in names:
            value = match.group(3).split("#", 1)[0].strip()
            if match.group(1) in found:
                raise PlatformError(f"{path}:{line}: {match.group(1)} is set twice")
            found[match.group(1)] = value
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise PlatformError(f"{path}: no value for {', '.join(missing)}")
    return found


def config_files(flow_home, names):
    """The absolute path of each file that the platform's config.mk names for names.

    A path may hold $(PLATFORM_DIR) and no other make variable, and the file
    must exist.
    """
    folder = platform_dir(flow_home)
    config_path = os.path.join(folder, CONFIG_FILE)
    config = read_config(config_path, names)
    files = {}
    for name in names:
        path = config[name].replace("$(PLATFORM_DIR)", folder)
        if "$" in path:
            raise PlatformError(f"{config_path}: {name} '{config[name]}' names a make variable "
                                f"other than PLATFORM_DIR")
        if not os.path.isfile(path):
            raise PlatformError(f"{path}: the platform's {name} does not exist")
        files[name] = os.path.abspath(path)
    return files


def phase_grid(pitch, site):
    """The step and count of the phases of a pitch that a site grid lands on.

    A cell on the site grid sees the tracks at offsets that are multiples of
    the greatest common step of the pitch and the site width, so there are
    pitch over that step of them.
    """
    grid = 0.0001
    pitch_units, site_units = round(pitch / grid), round(site / grid)
    if pitch_units <= 0 or site_units <= 0:
        raise PlatformError(f"a pitch of {pitch} and a site of {site} um give no phases")
    step = math.gcd(pitch_units, site_units)
    return round(step * grid, 4), pitch_units // step


def read_platform(flow_home):
    """The platform's folder, tracks and the floorplan settings the phases depend on."""
    folder = platform_dir(flow_home)
    tracks_path = os.path.join(folder, TRACKS_FILE)
    config_path = os.path.join(folder, CONFIG_FILE)
    tracks = read_tracks(tracks_path)
    if "Metal2" not in tracks:
        raise PlatformError(f"{tracks_path}: no make_tracks line for Metal2")
    config = read_config(config_path, ("PLACE_SITE", "CORE_MARGIN"))
    margin = number(config_path, 0, config["CORE_MARGIN"])
    return {"dir": folder, "tracks": tracks, "tracks_source": tracks_path,
            "site": config["PLACE_SITE"], "core_margin": margin,
            "config_source": config_path, "tech_lef": os.path.join(folder, TECH_LEF)}
