# ----------------------------------------------------------------------
# test_decap_bench.py    Decap bench against a hand figure, and its failures
# ----------------------------------------------------------------------

import pathlib
import re

import pytest

from glean import spice
from glean.spice import SpiceError

ROOT      = pathlib.Path(__file__).resolve().parent.parent
BENCH     = ROOT / "benches" / "decap.sp"
EXTRACTED = ROOT / "build" / "extracted"
CASES     = ROOT / "tests" / "cases"

CAPACITANCE  = "glean_decap_4_cap_ff"
PERMITTIVITY = 8.854e-12


def bench_deck(kit, corner, netlists):
    """The bench after the kit's header at the corner, on the given cell netlists."""
    body = BENCH.read_text().split("\n", 1)[1]
    includes = "".join(f".include {path}\n" for path in netlists)
    return spice.deck_header("decap bench", kit, corner) + includes + body

# ----------------------------------------------------------------------
# Hand figure from the extracted netlist and the kit's models
# ----------------------------------------------------------------------

def oxide_capacitance(kit, model):
    """Oxide capacitance per um2 in fF of a kit lv model at the typical section."""
    models = kit / "libs.tech" / "ngspice" / "models"
    card = re.search(rf"(?ms)^\.model sg13g2_{model}_psp psp103va\b.*?(?=^\.model)",
                     (models / "sg13g2_moslv_parm.lib").read_text())[0]
    thickness, factor = re.search(r"toxo\s*=\s*'([\d.eE+-]+)\*(\w+)'", card).groups()
    relative = float(re.search(r"epsroxo\s*=\s*([\d.eE+-]+)", card)[1])
    typical = re.search(r"(?ms)^\.LIB mos_tt$(.*?)^\.ENDL mos_tt$",
                        (models / "cornerMOSlv.lib").read_text())[1]
    scale = float(re.search(rf"\.param {factor}\s*=\s*([\d.]+)", typical)[1])
    return relative * PERMITTIVITY / (float(thickness) * scale) * 1e15 * 1e-12


def hand_capacitance(kit, netlist):
    """Gate area times oxide capacitance, and the wiring between the rails, in fF.

    Each gate net is counted on the rail whose device channel holds it.
    """
    held  = {"VDD": "VDD", "VSS": "VSS", "nh": "VDD", "nl": "VSS"}
    total = 0.0
    for line in netlist.read_text().splitlines():
        if not line or line[0] in "*.":
            continue
        device = re.fullmatch(r"X\w+ \w+ \w+ \w+ \w+ sg13_lv_(nmos|pmos) .*\bw=([\d.]+)u l=([\d.]+)u .*", line)
        wire   = re.fullmatch(r"C\w+ (\w+) (\w+) ([\d.eE+-]+)", line)
        assert device or wire, f"{netlist}: unread line {line!r}"
        if device:
            total += float(device[2]) * float(device[3]) * oxide_capacitance(kit, "lv_" + device[1])
        elif held[wire[1]] != held[wire[2]]:
            total += float(wire[3]) * 1e15
    return total

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

def test_capacitance_against_hand_figure(common, tmp_path):
    kit     = spice.kit_folder()
    netlist = EXTRACTED / "glean_decap_4.spice"
    assert netlist.is_file(), f"extracted netlist missing: {netlist}"
    deck    = bench_deck(kit, common.TYPICAL, [netlist, EXTRACTED / "glean_fill_1.spice"])

    measured = spice.simulate(kit, tmp_path, "decap", deck, [CAPACITANCE])[CAPACITANCE]
    hand     = hand_capacitance(kit, netlist)

    # The models' inversion capacitance lies below the oxide figure (inversion layer and poly
    # depletion), and the kit's sg13g2_decap_4 gives 0.72 of its own hand figure on this
    # bench, so 0.6 to 0.9 of the hand figure is required.
    assert 0.6 * hand < measured < 0.9 * hand


@pytest.mark.parametrize("netlists, cause", [
    ([CASES / "decap_garbled.spice", EXTRACTED / "glean_fill_1.spice"], "unknown subckt: xgd4.x0 "),
    ([EXTRACTED / "glean_decap_4.spice"],                               "unknown subckt: xgf1 "),
])
def test_bench_fails(common, tmp_path, netlists, cause):
    kit  = spice.kit_folder()
    deck = bench_deck(kit, common.TYPICAL, netlists)

    with pytest.raises(SpiceError, match="deck decap: ngspice exited with code 1"):
        spice.simulate(kit, tmp_path, "decap", deck, [CAPACITANCE])

    # the exit code alone does not name the cell, so the log must
    assert cause in (tmp_path / "decap" / "decap.log").read_text()
