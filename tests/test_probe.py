# ----------------------------------------------------------------------
# test_probe.py    The XOR probe's run and parse failures
# ----------------------------------------------------------------------

import importlib.util
import os
import pathlib

import pytest

PROBE = pathlib.Path(__file__).resolve().parent.parent / "probes" / "xor_diffusion_input.py"
KIT   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 4n
.meas tran settled find v(out) at=3.9n
{extra}
.end
"""


@pytest.fixture
def probe(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("xor_diffusion_input", PROBE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "RUNS", tmp_path)
    return module


def test_good_deck_reads_measure(probe):
    values = probe.simulate(KIT, "rc_good", RC_DECK.format(extra=""), ["settled"])

    # 1 V step through 1 kOhm into 1 pF, read 2.9 time constants later
    assert values["settled"] == pytest.approx(1 - 2.718281828 ** -2.89, abs=0.01)


def test_failed_measure(probe):
    deck = RC_DECK.format(extra=".meas tran never when v(out)=5 rise=1")

    with pytest.raises(SystemExit) as caught:
        probe.simulate(KIT, "rc_never", deck, ["settled", "never"])
    assert "deck rc_never" in str(caught.value)


def test_missing_result(probe):
    with pytest.raises(SystemExit) as caught:
        probe.simulate(KIT, "rc_missing", RC_DECK.format(extra=""), ["settled", "absent"])
    assert str(caught.value).endswith("deck rc_missing: no readable result for absent")


def test_garbled_deck(probe):
    with pytest.raises(SystemExit) as caught:
        probe.simulate(KIT, "rc_garbled", "* garbled\nq1 a b\n.tran 1n\n.end\n", ["settled"])
    assert "deck rc_garbled" in str(caught.value)
