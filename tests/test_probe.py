# ----------------------------------------------------------------------
# test_probe.py    The XOR probe's exits, hand figures and worst-state checks
# ----------------------------------------------------------------------

import importlib
import os
import pathlib

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
KIT    = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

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
# Runner failures and kit figures
# ----------------------------------------------------------------------

def test_runner_failure_exits(common, tmp_path):
    decks = [common.Deck("rc_garbled", "* garbled\nq1 a b\n.tran 1n\n.end\n", ["settled"])]

    with pytest.raises(SystemExit) as caught:
        common.run_main("probe", lambda: common.simulate_all(KIT, tmp_path, decks))
    assert str(caught.value.code).startswith("probe: deck rc_garbled: ")


def test_liberty_failure_exits(common, tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    common.inverter.cache_clear()

    try:
        with pytest.raises(SystemExit) as caught:
            common.run_main("probe", common.inverter)
    finally:
        common.inverter.cache_clear()
    assert str(caught.value.code).startswith(f"probe: {tmp_path}")
    assert "sg13g2_stdcell_typ_1p20V_25C.lib" in str(caught.value.code)


def test_inverter_hand_figures(common, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", pdk_root)
    figures = common.inverter()

    # rise and fall delay slopes between 180 and 300 fF at the fastest slew, over 0.69
    assert common.resistance(common.INV_PMOS) == \
        pytest.approx((849.492e-12 - 518.173e-12) / (300e-15 - 180e-15) / 0.69, rel=1e-9)
    assert common.resistance(common.INV_NMOS) == \
        pytest.approx((682.390e-12 - 417.664e-12) / (300e-15 - 180e-15) / 0.69, rel=1e-9)
    assert figures.pin == pytest.approx(2.87e-15, abs=0.005e-15)

    # at the table's fastest slew and lightest load: its corner, 20.5647 ps
    assert common.interpolate(figures.rise_delay, 18.6e-12, 1e-15) == \
        pytest.approx(20.5647e-12, rel=1e-9)

    # halfway in slew and load: the mean of the four corners
    middle = common.interpolate(figures.rise_transition, 57.6e-12, 12.2e-15)
    assert middle == pytest.approx((12.6307 + 100.854 + 29.4124 + 110.169) / 4 * 1e-12)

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
