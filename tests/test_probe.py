# ----------------------------------------------------------------------
# test_probe.py    The XOR probe's run, parse and worst-state checks
# ----------------------------------------------------------------------

import importlib
import os
import pathlib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
KIT    = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 4n
.meas tran settled find v(out) at=3.9n
{extra}
.end
"""

CELL = """\
.subckt pair A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
{line}
.ends pair
"""


@pytest.fixture
def probe(common):
    return importlib.import_module("xor_diffusion_input")

# ----------------------------------------------------------------------
# Running and parsing
# ----------------------------------------------------------------------

def test_good_deck_reads_measure(common, tmp_path):
    values = common.simulate(KIT, tmp_path, "rc_good", RC_DECK.format(extra=""), ["settled"])

    # 1 V step through 1 kOhm into 1 pF, read 2.9 time constants later
    assert values["settled"] == pytest.approx(1 - 2.718281828 ** -2.89, abs=0.01)


def test_failed_measure(common, tmp_path):
    deck = RC_DECK.format(extra=".meas tran never when v(out)=5 rise=1")

    with pytest.raises(common.ProbeError, match="deck rc_never"):
        common.simulate(KIT, tmp_path, "rc_never", deck, ["settled", "never"])


def test_missing_result(common, tmp_path):
    with pytest.raises(common.ProbeError) as caught:
        common.simulate(KIT, tmp_path, "rc_missing", RC_DECK.format(extra=""),
                        ["settled", "absent"])
    assert str(caught.value).endswith("deck rc_missing: no readable result for absent")


def test_garbled_deck(common, tmp_path):
    with pytest.raises(common.ProbeError, match="deck rc_garbled"):
        common.simulate(KIT, tmp_path, "rc_garbled", "* garbled\nq1 a b\n.tran 1n\n.end\n",
                        ["settled"])


def test_missing_simulator(common, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(common.ProbeError, match="ngspice is not on PATH"):
        common.simulate(KIT, tmp_path, "rc_alone", RC_DECK.format(extra=""), ["settled"])


def test_missing_kit(common, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(common.ProbeError, match="PDK_ROOT"):
        common.kit_folder()


@pytest.mark.parametrize("lines", [
    [],
    ["peak_a = 1.2.3"],
    ["peak_a = nan"],
    ["peak_a =", "1.2"],
    ["peak_a = 0.1", "peak_a = 0.2"],
])
def test_garbled_log(common, lines):
    with pytest.raises(common.ProbeError, match="deck garbled"):
        common.read_measures("garbled", lines, ["peak_a"])


def test_log_with_time_suffix(common):
    values = common.read_measures("good", ["high_rise = 1.19e+00 at= 1.05e-09"], ["high_rise"])

    assert values == {"high_rise": 1.19}

# ----------------------------------------------------------------------
# Excursion figures and worst states
# ----------------------------------------------------------------------

def test_excursion_of_each_edge(probe, common):
    form = probe.Form("glean_xor2_1", "", "", None)
    values = {"high_rise": 1.203, "low_rise": 1.08, "high_fall": 1.2, "low_fall": 1.14,
              "x_rise": 0.0, "x_fall": 1.2}

    rise, fall = probe.excursions(form, common.TYPICAL, "a", 1, values)

    # A held high: (1.20 - 1.08) / 1.20 while B rises, (1.20 - 1.14) / 1.20 while it falls
    assert (rise.edge, rise.value) == ("rise", pytest.approx(0.10))
    assert (fall.edge, fall.value) == ("fall", pytest.approx(0.05))


def test_excursion_below_ground(probe, common):
    form = probe.Form("unbuffered", "", "", None)
    values = {"high_rise": 0.054, "low_rise": -0.081, "high_fall": 0.0, "low_fall": 0.0,
              "x_rise": 1.08, "x_fall": 0.0}

    rise, _ = probe.excursions(form, common.SLOW, "b", 0, values)

    # B held low at ss: 81 mV below ground outweighs 54 mV above, 0.081 / 1.08
    assert rise.value == pytest.approx(0.075)


def test_excursion_wrong_output(probe, common):
    form = probe.Form("glean_xor2_1", "", "", None)
    values = {"high_rise": 1.2, "low_rise": 1.1, "high_fall": 1.2, "low_fall": 1.1,
              "x_rise": 1.2, "x_fall": 1.2}

    with pytest.raises(common.ProbeError, match="glean_xor2_1_excursion_tt_a1: x after the rise"):
        probe.excursions(form, common.TYPICAL, "a", 1, values)


@pytest.mark.parametrize("order", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_state_either_order(probe, order):
    found = [probe.Excursion("glean_xor2_1", "tt", "a", 1, edge, value, "deck")
             for edge, value in zip(("rise", "fall"), order)]
    found.append(probe.Excursion("unbuffered", "tt", "a", 1, "fall", 0.45, "other"))

    assert probe.worst_state(found, "glean_xor2_1", "tt").value == 0.08


def test_worst_state_none(probe, common):
    with pytest.raises(common.ProbeError):
        probe.worst_state([], "glean_xor2_1", "ss")


@pytest.mark.parametrize("light, heavy", [(2.0e-15, 2.2e-15), (2.2e-15, 2.0e-15)])
def test_charge_ratio_either_order(probe, light, heavy):
    assert probe.charge_ratio("deck", light, heavy) == pytest.approx(1.10)


def test_charge_ratio_no_charge(probe, common):
    with pytest.raises(common.ProbeError, match="drew no charge"):
        probe.charge_ratio("deck", 0.0, 2.0e-15)

# ----------------------------------------------------------------------
# Cell reading
# ----------------------------------------------------------------------

def test_xor_cell_pin_capacitance(common):
    cell = common.read_cell(ROOT / "cells" / "glean_xor2_1.spice", "glean_xor2_1")

    # 3.9 e0 / 2.2404 nm x 0.30 um x 0.13 um plus 3.9 e0 / 1.9704 nm x 0.45 um x 0.13 um
    assert len(cell.devices) == 8
    assert common.gates_on(cell, "A") == pytest.approx(0.6010e-15 + 1.0252e-15, rel=1e-3)


@pytest.mark.parametrize("line", [
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.74u",
    "XN0 Y A VSS VSS nmos w=0.74u l=0.13u",
    "XN0 Y A VSS VSS sg13_lv_nmos w=0.74q l=0.13u",
    "XN0 Y A VSS sg13_lv_nmos w=0.74u l=0.13u",
    "RN0 Y VSS 1k",
])
def test_garbled_cell(common, line):
    with pytest.raises(common.ProbeError):
        common.parse_cell(CELL.format(line=line), "pair", "case")


def test_cell_not_ended(common):
    with pytest.raises(common.ProbeError, match="missing or not ended"):
        common.parse_cell(CELL.format(line="").replace(".ends pair", ""), "pair", "case")


def test_cell_file_missing(common, tmp_path):
    with pytest.raises(common.ProbeError):
        common.read_cell(tmp_path / "absent.spice", "absent")
