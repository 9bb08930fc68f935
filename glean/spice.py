# ----------------------------------------------------------------------
# spice.py    ngspice deck runs on the kit's models and their measures
# ----------------------------------------------------------------------

import collections
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

KIT_NAME = "ihp-sg13g2"
SEED     = 1


class SpiceError(Exception):
    """A kit folder that is missing, or a deck whose run or measures give no true figure."""


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_NAME
    if not kit.is_dir():
        raise SpiceError(f"kit folder {kit} does not exist")
    return kit

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def deck_header(title, kit, corner):
    """Title, models of the corner's section, kit cells, temperature and seed.

    corner is anything with a section of cornerMOSlv.lib and a temperature.
    """
    models  = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return f"""\
* {title}
.lib {models} {corner.section}
.include {library}
.temp {corner.temperature}
.option seed={SEED}
"""

# ----------------------------------------------------------------------
# Running and parsing
# ----------------------------------------------------------------------

Deck = collections.namedtuple("Deck", "name text measures")

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_measures(deck, lines, measures):
    """The named measures of a deck's log lines, each reported once as a number."""
    for line in lines:
        if line.lstrip().lower().startswith("error") or "failed" in line.lower():
            raise SpiceError(f"deck {deck}: {line.strip()}")

    values = {}
    for line in lines:
        match = MEASURE.match(line)
        if not match or match.group(1) not in measures:
            continue
        if match.group(1) in values:
            raise SpiceError(f"deck {deck}: {match.group(1)} is reported twice")
        values[match.group(1)] = float(match.group(2))
    missing = [measure for measure in measures if measure not in values]
    if missing:
        raise SpiceError(f"deck {deck}: no readable result for " + ", ".join(missing))
    return values


def run_deck(kit, runs, name, text):
    """Run one deck in its own folder runs/name with one ngspice thread; its log lines."""
    folder = runs / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.cir").write_text(text)

    # ngspice built with OpenMP runs two threads unless num_threads is set at start-up.
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # The kit's .spiceinit finds its OSDI models through PDK, which may name another kit.
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=KIT_NAME, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.cir"],
                                cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"deck {name}: ngspice is not on PATH") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    log = folder / f"{name}.log"
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    if result.returncode != 0:
        # the exit code alone does not say why, so the first error line goes with it
        errors = [line.strip() for line in lines + (result.stdout + result.stderr).splitlines()
                  if "error" in line.lower()]
        cause = f" ({errors[0]})" if errors else ""
        raise SpiceError(f"deck {name}: ngspice exited with code {result.returncode}{cause}")
    if not log.exists():
        raise SpiceError(f"deck {name}: ngspice wrote no log")
    return lines


def fresh_folder(runs):
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)


def simulate(kit, runs, name, text, measures):
    return read_measures(name, run_deck(kit, runs, name, text), measures)


def workers():
    """One worker for each processor this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))


def simulate_all(kit, runs, decks):
    """The measures of every deck by its name, from a pool of one worker per processor."""
    names = [deck.name for deck in decks]
    shared = sorted({name for name in names if names.count(name) > 1})
    if shared:
        raise SpiceError("two decks share a name: deck " + ", deck ".join(shared))

    # one single-threaded ngspice process for each deck
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        results = pool.map(lambda deck: simulate(kit, runs, deck.name, deck.text,
                                                 deck.measures), decks)
        return dict(zip(names, results))
