# ----------------------------------------------------------------------
# test_spice.py    ngspice deck runs, their folders and their measures
# ----------------------------------------------------------------------

import concurrent.futures
import os
import pathlib

import pytest

from glean import spice
from glean.spice import Deck, SpiceError

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 4n
.meas tran settled find v(out) at=3.9n
{extra}
.end
"""

# a stand-in simulator that records its arguments and environment and reports one measure
FAKE = """#!/bin/sh
echo "$@" > arguments
echo "PDK=$PDK PDK_ROOT=$PDK_ROOT OMP_NUM_THREADS=$OMP_NUM_THREADS" > environment
{body}
"""


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE.format(body=body))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "runs"

# ----------------------------------------------------------------------
# Decks on ngspice
# ----------------------------------------------------------------------

def test_good_deck_reads_measure(tmp_path):
    values = spice.simulate(KIT, tmp_path, "rc_good", RC_DECK.format(extra=""), ["settled"])

    # 1 V step through 1 kOhm into 1 pF, read 2.9 time constants later
    assert values["settled"] == pytest.approx(1 - 2.718281828 ** -2.89, abs=0.01)

    # one folder for the deck, whose start-up file keeps ngspice to one thread
    folder = tmp_path / "rc_good"
    assert sorted(path.name for path in folder.iterdir()) == [
        ".spiceinit", "rc_good.cir", "rc_good.log", "rc_good.out"]
    assert (folder / ".spiceinit").read_text().endswith("\nset num_threads=1\n")


def test_failed_measure(tmp_path):
    deck = RC_DECK.format(extra=".meas tran never when v(out)=5 rise=1")

    with pytest.raises(SpiceError, match="deck rc_never"):
        spice.simulate(KIT, tmp_path, "rc_never", deck, ["settled", "never"])


def test_missing_result(tmp_path):
    with pytest.raises(SpiceError) as caught:
        spice.simulate(KIT, tmp_path, "rc_missing", RC_DECK.format(extra=""),
                       ["settled", "absent"])
    assert str(caught.value) == "deck rc_missing: no readable result for absent"


def test_garbled_deck(tmp_path):
    with pytest.raises(SpiceError, match="deck rc_garbled"):
        spice.simulate(KIT, tmp_path, "rc_garbled", "* garbled\nq1 a b\n.tran 1n\n.end\n",
                       ["settled"])


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(SpiceError, match="deck rc_alone: ngspice is not on PATH"):
        spice.simulate(KIT, tmp_path, "rc_alone", RC_DECK.format(extra=""), ["settled"])

# ----------------------------------------------------------------------
# Decks on a stand-in simulator
# ----------------------------------------------------------------------

def test_simulator_exit_code(tmp_path, monkeypatch):
    runs = fake_ngspice(tmp_path, monkeypatch, "exit 3")

    with pytest.raises(SpiceError, match="deck rc_exit: ngspice exited with code 3"):
        spice.simulate(KIT, runs, "rc_exit", RC_DECK.format(extra=""), ["settled"])


def test_simulator_writes_no_log(tmp_path, monkeypatch):
    runs = fake_ngspice(tmp_path, monkeypatch, "exit 0")

    with pytest.raises(SpiceError, match="deck rc_quiet: ngspice wrote no log"):
        spice.simulate(KIT, runs, "rc_quiet", RC_DECK.format(extra=""), ["settled"])


def test_every_deck_in_its_folder(tmp_path, monkeypatch):
    runs = fake_ngspice(tmp_path, monkeypatch, 'echo "settled = 0.5" > "$3"')
    workers = []
    real_pool = concurrent.futures.ThreadPoolExecutor

    def pool(max_workers):
        workers.append(max_workers)
        return real_pool(max_workers=max_workers)

    monkeypatch.setattr(spice.concurrent.futures, "ThreadPoolExecutor", pool)
    decks = [Deck(name, RC_DECK.format(extra=""), ["settled"]) for name in ("one", "two")]

    values = spice.simulate_all(KIT, runs, decks)

    assert values == {"one": {"settled": 0.5}, "two": {"settled": 0.5}}
    assert workers == [len(os.sched_getaffinity(0))]
    for name in ("one", "two"):
        assert (runs / name / "arguments").read_text() == f"-b -o {name}.log {name}.cir\n"
        assert (runs / name / "environment").read_text() == \
            f"PDK=ihp-sg13g2 PDK_ROOT={KIT.parent} OMP_NUM_THREADS=1\n"


def test_decks_share_a_name(tmp_path):
    decks = [Deck("twice", "", ["settled"]), Deck("once", "", []), Deck("twice", "", [])]

    with pytest.raises(SpiceError, match="share a name: deck twice$"):
        spice.simulate_all(KIT, tmp_path, decks)

# ----------------------------------------------------------------------
# Kit folder
# ----------------------------------------------------------------------

def test_missing_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.kit_folder()


def test_kit_folder_absent(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(SpiceError, match="ihp-sg13g2 does not exist"):
        spice.kit_folder()

# ----------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------

@pytest.mark.parametrize("lines", [
    [],
    ["peak_a = 1.2.3"],
    ["peak_a = nan"],
    ["peak_a =", "1.2"],
    ["peak_a = 0.1", "peak_a = 0.2"],
    ["peak_a = 0.1", "Error: no such vector v(x)"],
    ["peak_a = 0.1", "measure peak_b failed"],
])
def test_garbled_log(lines):
    with pytest.raises(SpiceError, match="deck garbled"):
        spice.read_measures("garbled", lines, ["peak_a"])


def test_log_with_time_suffix():
    values = spice.read_measures("good", ["high_rise = 1.19e+00 at= 1.05e-09"], ["high_rise"])

    assert values == {"high_rise": 1.19}


def test_a_failed_run_names_its_first_error(tmp_path):
    deck = RC_DECK.format(extra="x1 in out nosuchcell")
    with pytest.raises(SpiceError) as caught:
        spice.run_deck(KIT, tmp_path, "broken", deck)
    message = str(caught.value)
    assert message.startswith("deck broken: ngspice exited with code 1 (")
    assert "nosuchcell" in message
