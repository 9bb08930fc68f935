# ----------------------------------------------------------------------
# setups.py    Corners, rc_cell figures and order helpers the tests share
# ----------------------------------------------------------------------

import pathlib

from glean import subgates
from glean.decks import Corner, Setup

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TYPICAL    = Corner("typ_1p20V_25C", "tt", 1.2, 25)
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}

# rc_cell: 2 kohm up, 5 kohm down, 5 fF on A and 2 fF on X, switching at 0.6 V
R_UP, R_DOWN, C_IN, C_OUT = 2e3, 5e3, 5e-15, 2e-15


def setup(slews, loads, thresholds=THRESHOLDS):
    return Setup(TYPICAL, tuple(slews), tuple(loads), thresholds)


# ----------------------------------------------------------------------
# Sub-gate orders
# ----------------------------------------------------------------------

def without_spacers(name, order):
    """An adder's order as sub-gate items read by glean.subgates, its spacers left out."""
    gates = subgates.subgates(name, (450, 300), (1120, 740))
    return [item for item in subgates.read_order(gates, order) if item[0] != "spacer"]

