# ----------------------------------------------------------------------
# glean_tiehl.py    Cross-coupled tie-high and tie-low cell
# ----------------------------------------------------------------------

from glean import primitives
from glean.cell import Cell
from glean.primitives import Rect

# ----------------------------------------------------------------------
# Devices, in nanometres
# ----------------------------------------------------------------------
SITES     = 4
P_WIDTH   = 1120
N_WIDTH   = 740
LENGTH    = 130
P_GATE_X  = 520
N_GATE_X  = 1030
P_BOTTOM  = 2060
N_BOTTOM  = 480
H_TRACK_X = 960
L_TRACK_X = 480


def draw(template):
    cell = Cell("glean_tiehl", SITES, template)
    rules = cell.rules
    half_track = rules.via1_metal1[1] // 2

    # PMOS: source VDD on the left, drain H on the right, gate L
    p_left = P_GATE_X - LENGTH // 2 - rules.contacted_end
    pmos = primitives.mos(rules, "pmos", p_left, P_BOTTOM, P_WIDTH, LENGTH, count=2, end="top")
    cell.add(pmos.shapes)

    # NMOS: drain L on the left, source VSS on the right, gate H
    n_left = N_GATE_X - LENGTH // 2 - rules.contacted_end
    nmos = primitives.mos(rules, "nmos", n_left, N_BOTTOM, N_WIDTH, LENGTH, end="bottom")
    cell.add(nmos.shapes)

    # gate pads between the rows, each Cnt.e from its own Activ
    reach = rules.Cnt_e + rules.Cnt_a // 2
    shapes, _, p_pad_metal = primitives.gate_contact(rules, P_GATE_X, P_BOTTOM - reach, "y")
    cell.add(shapes)
    shapes, _, n_pad_metal = primitives.gate_contact(rules, N_GATE_X, N_BOTTOM + N_WIDTH + reach, "y")
    cell.add(shapes)

    # VDD and VSS straps to the rails
    vdd = pmos.diffusions[0]["metal"]
    vss = nmos.diffusions[1]["metal"]
    cell.add(Rect("Metal1", vdd.x0, vdd.y0, vdd.x1, cell.height))
    cell.add(Rect("Metal1", vss.x0, 0, vss.x1, vss.y1))

    # net L: NMOS drain to the PMOS gate, pin on the Metal2 track at L_TRACK_X
    drain = nmos.diffusions[0]["metal"]
    low = Rect("Metal1", L_TRACK_X - half_track, drain.y0, L_TRACK_X + half_track, p_pad_metal.y1)
    cell.add(low)
    cell.add(Rect("Metal1", low.x0, drain.y0, drain.x1, drain.y1))
    cell.pin("L", low)

    # net H: PMOS drain down past the P pad's Metal1 spacing to the NMOS gate
    drain = pmos.diffusions[1]["metal"]
    clear = p_pad_metal.y1 + rules.M1_b
    high = Rect("Metal1", H_TRACK_X - half_track, n_pad_metal.y0, H_TRACK_X + half_track,
                clear + rules.M1_a)
    cell.add(high)
    cell.add(Rect("Metal1", drain.x0, clear, high.x1, clear + rules.M1_a))
    cell.add(Rect("Metal1", drain.x0, clear, drain.x1, drain.y1))
    cell.pin("H", high)
    return cell

