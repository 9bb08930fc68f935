# ----------------------------------------------------------------------
# glean_decap_4.py    Four-site cross-coupled decoupling capacitor
# ----------------------------------------------------------------------

from glean import primitives
from glean.cell import Cell
from glean.primitives import Rect

# ----------------------------------------------------------------------
# Devices, in nanometres
# ----------------------------------------------------------------------
SITES    = 4
MARGIN   = 115
P_BOTTOM = 2060
P_WIDTH  = 1240
N_BOTTOM = 480
N_WIDTH  = 850


def draw(template):
    cell = Cell("glean_decap_4", SITES, template)
    rules = cell.rules
    length = cell.width - 2 * MARGIN - 2 * rules.contacted_end

    # each gate is held at the far rail through the other device's channel,
    # so no gate oxide sits straight on a rail
    pmos = primitives.mos(rules, "pmos", MARGIN, P_BOTTOM, P_WIDTH, length, count=2, end="top")
    nmos = primitives.mos(rules, "nmos", MARGIN, N_BOTTOM, N_WIDTH, length)
    cell.add(pmos.shapes, nmos.shapes)

    # gate pads: P gate at its left end, N gate at its right end
    reach = rules.Cnt_e + rules.Cnt_a // 2
    half_pad = rules.gate_pad // 2
    p_gate, n_gate = pmos.gates[0]["poly"], nmos.gates[0]["poly"]
    shapes, _, p_pad_metal = primitives.gate_contact(
        rules, p_gate.x0 + half_pad, P_BOTTOM - reach, "y")
    cell.add(shapes)
    shapes, _, n_pad_metal = primitives.gate_contact(
        rules, n_gate.x1 - half_pad, N_BOTTOM + N_WIDTH + reach, "y")
    cell.add(shapes)

    # rails
    vdd = pmos.diffusions[0]["metal"]
    vss = nmos.diffusions[1]["metal"]
    cell.add(Rect("Metal1", vdd.x0, vdd.y0, vdd.x1, cell.height))
    cell.add(Rect("Metal1", vss.x0, 0, vss.x1, vss.y1))

    # low node: NMOS drain up to the PMOS gate
    drain = nmos.diffusions[0]["metal"]
    cell.add(Rect("Metal1", drain.x0, drain.y0, drain.x1, p_pad_metal.y1))
    cell.add(Rect("Metal1", drain.x0, p_pad_metal.y1 - rules.M1_a, p_pad_metal.x1, p_pad_metal.y1))

    # high node: PMOS drain down to the NMOS gate
    drain = pmos.diffusions[1]["metal"]
    cell.add(Rect("Metal1", drain.x0, n_pad_metal.y0, drain.x1, drain.y1))
    cell.add(Rect("Metal1", n_pad_metal.x0, n_pad_metal.y0, drain.x1, n_pad_metal.y0 + rules.M1_a))
    return cell

