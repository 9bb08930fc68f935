# ----------------------------------------------------------------------
# xor_diffusion_input.py    Input load, disturbance and energy of the 4T XOR
# ----------------------------------------------------------------------

import collections
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT     = pathlib.Path(__file__).resolve().parent.parent
RUNS     = ROOT / "build" / "probes" / "xor_diffusion_input"
REPORT   = ROOT / "reports" / "probe_xor_diffusion_input.md"
COMMAND  = "python3 probes/xor_diffusion_input.py"
KIT_NAME = "ihp-sg13g2"

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

VDD            = 1.20
TEMPERATURE    = 25
CORNER         = "mos_tt"
SEED           = 1
NMOS_SIZE      = "w=0.74u l=0.13u"
PMOS_SIZE      = "w=1.12u l=0.13u"

LIGHT_LOAD     = 1e-15
HEAVY_LOAD     = 300e-15
LOAD_INVERTERS = 4

EDGE_START     = 1e-9
EDGE           = 50e-12
STOP           = 21e-9
TIME_STEP      = 10e-12

# kit Liberty slew thresholds
SLEW_LOW       = 0.2
SLEW_HIGH      = 0.8

SETTLED        = 0.01
SLEW_MATCH     = 0.02
HAND_FACTOR    = 2.0
DISTURB_BOUND  = 0.10

# ----------------------------------------------------------------------
# Kit figures for the hand calculations
# ----------------------------------------------------------------------

# sg13g2_inv_1 typical Liberty tables
TABLE_SLEWS      = (18.6e-12, 96.6e-12)
TABLE_LIGHT      = (1e-15, 23.4e-15)
RISE_DELAY       = ((20.5647e-12, 84.8969e-12), (39.8334e-12, 127.379e-12))
RISE_TRANSITION  = ((12.6307e-12, 100.854e-12), (29.4124e-12, 110.169e-12))
TABLE_HEAVY      = (0.18e-12, 0.30e-12)
RISE_HEAVY       = (0.518173e-9, 0.849492e-9)
FALL_HEAVY       = (0.417664e-9, 0.682390e-9)
INV_PIN          = 2.87e-15

# lv gates and diffusions
PERMITTIVITY     = 3.9 * 8.854e-12
NMOS_GATE        = PERMITTIVITY / 2.2404e-9 * 0.74e-6 * 0.13e-6
PMOS_GATE        = PERMITTIVITY / 1.9704e-9 * 1.12e-6 * 0.13e-6
GATE_A           = NMOS_GATE + PMOS_GATE
NMOS_JUNCTION    = 0.976e-3 * 0.74e-6 * 0.34e-6 + 2.53e-11 * 2 * (0.74e-6 + 0.34e-6)
PMOS_JUNCTION    = 0.863e-3 * 1.12e-6 * 0.34e-6 + 3.19e-11 * 2 * (1.12e-6 + 0.34e-6)
PAIR_JUNCTION    = NMOS_JUNCTION + PMOS_JUNCTION

# The threshold is an assumed round value, because the PSP models give none directly.
THRESHOLD        = 0.4

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

CELL = f"""\
.subckt xor2_schematic A B X VDD VSS
* B_N inverter
XNI BN B  VSS VSS sg13_lv_nmos {NMOS_SIZE}
XPI BN B  VDD VDD sg13_lv_pmos {PMOS_SIZE}
* GDI cell
XNG X  A  BN  VSS sg13_lv_nmos {NMOS_SIZE}
XPG X  A  B   VDD sg13_lv_pmos {PMOS_SIZE}
* transmission gate from A to X
XNT X  BN A   VSS sg13_lv_nmos {NMOS_SIZE}
XPT X  B  A   VDD sg13_lv_pmos {PMOS_SIZE}
.ends
"""


def header(name, kit):
    models  = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    library = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return f"""\
* xor_diffusion_input {name}
.lib {models} {CORNER}
.include {library}
.temp {TEMPERATURE}
.option seed={SEED}

{CELL}
Vsupply vdd      0        {VDD}
Vcell   vdd      vdd_cell 0
Vpin_a  a_source a        0
Xcell   a b x vdd_cell 0 xor2_schematic
"""


def ramp(start_level, end_level, duration):
    return (f"PWL(0 {start_level} {EDGE_START:g} {start_level} "
            f"{EDGE_START + duration:g} {end_level})")


def crossing(node, fraction, edge):
    return f"v({node}) val={fraction * VDD:g} {edge}=1"


WINDOW     = f"from={EDGE_START:g} to={STOP:g}"
TRANSIENT  = f".tran {TIME_STEP:g} {STOP:g} 0 {TIME_STEP:g}"
SLEW_A     = f"trig {crossing('a', SLEW_LOW, 'rise')} targ {crossing('a', SLEW_HIGH, 'rise')}"
DELAY_A_X  = f"trig {crossing('a', 0.5, 'rise')} targ {crossing('x', 0.5, 'rise')}"
DELAY_IN_A = f"trig {crossing('in', 0.5, 'fall')} targ {crossing('a', 0.5, 'rise')}"
DELAY_IN_X = f"trig {crossing('in', 0.5, 'fall')} targ {crossing('x', 0.5, 'rise')}"

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def driven_deck(name, kit, load):
    return header(name, kit) + f"""
Vin     in       0 {ramp(VDD, 0, EDGE)}
Xdriver a_source in vdd 0 sg13g2_inv_1
Vb      b        0 0
Cload   x        0 {load:g}

{TRANSIENT}
.meas tran charge_a   integ i(Vpin_a) {WINDOW}
.meas tran charge_vdd integ i(Vcell)  {WINDOW}
.meas tran x_start    find v(x) at={EDGE_START:g}
.meas tran x_end      find v(x) at={STOP:g}
.meas tran slew_a     {SLEW_A}
.meas tran delay_a_x  {DELAY_A_X}
.meas tran delay_in_a {DELAY_IN_A}
.meas tran delay_in_x {DELAY_IN_X}
.end
"""


def ramp_deck(name, kit, load, slew):
    return header(name, kit) + f"""
Va      a_source 0 {ramp(0, VDD, slew / (SLEW_HIGH - SLEW_LOW))}
Vb      b        0 0
Cload   x        0 {load:g}

{TRANSIENT}
.meas tran x_start    find v(x) at={EDGE_START:g}
.meas tran x_end      find v(x) at={STOP:g}
.meas tran slew_a     {SLEW_A}
.meas tran delay_a_x  {DELAY_A_X}
.end
"""


def disturb_deck(name, kit, inverter_load):
    if inverter_load:
        load = "\n".join(f"Xload{k}  sink{k}    x vdd 0 sg13g2_inv_1"
                         for k in range(1, LOAD_INVERTERS + 1))
    else:
        load = f"Cload   x        0 {HEAVY_LOAD:g}"
    return header(name, kit) + f"""
Vin     in       0 {VDD}
Xdriver a_source in vdd 0 sg13g2_inv_1
Vb      b        0 {ramp(VDD, 0, EDGE)}
{load}

{TRANSIENT}
.meas tran x_start    find v(x) at={EDGE_START:g}
.meas tran x_end      find v(x) at={STOP:g}
.meas tran peak_a     max v(a) {WINDOW}
.end
"""


DRIVEN_MEASURES  = ("charge_a", "charge_vdd", "x_start", "x_end", "slew_a",
                    "delay_a_x", "delay_in_a", "delay_in_x")
RAMP_MEASURES    = ("x_start", "x_end", "slew_a", "delay_a_x")
DISTURB_MEASURES = ("x_start", "x_end", "peak_a")

# ----------------------------------------------------------------------
# Running and parsing
# ----------------------------------------------------------------------

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?:\s|$)")


def fail(deck, message):
    sys.exit(f"xor_diffusion_input: deck {deck}: {message}")


def simulate(kit, name, text, measures):
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.cir").write_text(text)

    # ngspice built with OpenMP runs two threads unless num_threads is set at start-up.
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    # The kit's .spiceinit finds its OSDI models through PDK, which may name another kit.
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=KIT_NAME, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.cir"],
                            cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(name, f"ngspice exited with code {result.returncode}")

    log = folder / f"{name}.log"
    if not log.exists():
        fail(name, "ngspice wrote no log")
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        if line.lstrip().lower().startswith("error") or "failed" in line.lower():
            fail(name, line.strip())

    values = {}
    for line in lines:
        match = MEASURE.match(line)
        if match and match.group(1) in measures:
            values[match.group(1)] = float(match.group(2))
    missing = [measure for measure in measures if measure not in values]
    if missing:
        fail(name, "no readable result for " + ", ".join(missing))
    return values


def require_level(deck, values, measure, level):
    if abs(values[measure] - level) > SETTLED * VDD:
        fail(deck, f"{measure} is {values[measure]:.4f} V, not within "
                   f"{SETTLED:.0%} of VDD of {level:.2f} V")


# ----------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------

def interpolate(table, slew, load):
    slew_part = (slew - TABLE_SLEWS[0]) / (TABLE_SLEWS[1] - TABLE_SLEWS[0])
    load_part = (load - TABLE_LIGHT[0]) / (TABLE_LIGHT[1] - TABLE_LIGHT[0])
    rows = [row[0] + load_part * (row[1] - row[0]) for row in table]
    return rows[0] + slew_part * (rows[1] - rows[0])


def slope_resistance(delays):
    return (delays[1] - delays[0]) / (TABLE_HEAVY[1] - TABLE_HEAVY[0]) / 0.69


def hand():
    light     = GATE_A + 3 * PAIR_JUNCTION + LIGHT_LOAD
    heavy     = light - LIGHT_LOAD + HEAVY_LOAD
    pull_up   = slope_resistance(RISE_HEAVY)
    pull_down = slope_resistance(FALL_HEAVY)
    gate      = pull_up * pull_down / (pull_up + pull_down)
    current_p = 0.75 * VDD / pull_up
    current_n = 0.75 * VDD / pull_down
    linear_n  = (VDD - THRESHOLD) / (2 * current_n)
    input_slew = (SLEW_HIGH - SLEW_LOW) * EDGE
    charge_x  = (LOAD_INVERTERS * INV_PIN + 2 * PAIR_JUNCTION) * VDD / 2
    return {
        "light":          light,
        "heavy":          heavy,
        "pull_up":        pull_up,
        "pull_down":      pull_down,
        "gate":           gate,
        "current_p":      current_p,
        "current_n":      current_n,
        "linear_n":       linear_n,
        "input_slew":     input_slew,
        "charge_x":       charge_x,
        "slew":           interpolate(RISE_TRANSITION, input_slew, light),
        "driver":         interpolate(RISE_DELAY, input_slew, light),
        "path":           0.69 * (pull_up + gate) * heavy,
        "ramp":           0.69 * gate * heavy,
        "peak_heavy":     current_p * linear_n / VDD,
        "peak_inverters": charge_x / EDGE * linear_n / VDD,
        "coupling":       (PMOS_GATE + 3 * PMOS_JUNCTION) * VDD,
        "energy":         HEAVY_LOAD * VDD ** 2,
    }


def show(value, scale, unit):
    return f"{value / scale:.4g} {unit}"


def hand_text(estimate):
    def quantity(key, scale, unit):
        return show(estimate[key], scale, unit)

    return [
        f"Pin capacitance at 1 fF. The GDI gates on A give {show(GATE_A, 1e-15, 'fF')} "
        f"(oxide capacitance times drawn area). Three diffusion pairs (the transmission gate "
        f"on A, the GDI cell and the transmission gate on X) give "
        f"{show(3 * PAIR_JUNCTION, 1e-15, 'fF')} at zero bias. With the 1 fF load this is "
        f"{quantity('light', 1e-15, 'fF')}.",

        f"Pin capacitance at 300 fF. The whole load charges through A, so the 300 fF adds to "
        f"the {show(estimate['light'] - LIGHT_LOAD, 1e-15, 'fF')} of the cell's own nodes, "
        f"{quantity('heavy', 1e-15, 'fF')} or {show(estimate['heavy'] * VDD, 1e-15, 'fC')} "
        f"at 1.20 V.",

        f"Driver slew and delay at light load. The driver's input ramp of 50 ps has a 20 to "
        f"80 % slew of {quantity('input_slew', 1e-12, 'ps')}. The sg13g2_inv_1 rise tables of "
        f"the kit's typical Liberty, read there and at {quantity('light', 1e-15, 'fF')}, give "
        f"{quantity('slew', 1e-12, 'ps')} and {quantity('driver', 1e-12, 'ps')}.",

        f"Resistances. The Liberty delay slopes of sg13g2_inv_1 between 0.18 and 0.30 pF, "
        f"divided by 0.69, give R_p = {quantity('pull_up', 1e3, 'kOhm')} and "
        f"R_n = {quantity('pull_down', 1e3, 'kOhm')} for devices of the probe's sizes. The "
        f"transmission gate is taken as R_n and R_p in parallel, "
        f"{quantity('gate', 1e3, 'kOhm')}.",

        f"Delays at 300 fF. The ideal ramp gives 0.69 x {quantity('gate', 1e3, 'kOhm')} x "
        f"{quantity('heavy', 1e-15, 'fF')} = {quantity('ramp', 1e-12, 'ps')}. With the "
        f"driver, R_p is in series, which gives {quantity('path', 1e-12, 'ps')}. This one "
        f"figure checks both the driver input to X and the A to X delay, because A passes "
        f"50 % while X is still low. The STA estimate is {quantity('driver', 1e-12, 'ps')} "
        f"plus {quantity('ramp', 1e-12, 'ps')}.",

        f"Peak on A at 300 fF. X stays near 1.20 V, so the transmission gate PMOS is "
        f"saturated and gives 0.75 VDD / R_p = {quantity('current_p', 1e-6, 'uA')}. The inv_1 "
        f"NMOS sinks this current in its linear region with (VDD - {THRESHOLD} V) / "
        f"(2 x {quantity('current_n', 1e-6, 'uA')}) = {quantity('linear_n', 1e3, 'kOhm')}, "
        f"so A rises to {quantity('peak_heavy', 0.01, '%')} of VDD.",

        f"Peak on A at four inv_1 inputs. X holds {LOAD_INVERTERS} x "
        f"{show(INV_PIN, 1e-15, 'fF')} (the Liberty pin capacitance) plus "
        f"{show(2 * PAIR_JUNCTION, 1e-15, 'fF')} of diffusion. Half its charge, "
        f"{quantity('charge_x', 1e-15, 'fC')}, leaves through the transmission gate during "
        f"the 50 ps edge, and the other half through the GDI PMOS to B. That current through "
        f"{quantity('linear_n', 1e3, 'kOhm')} gives {quantity('peak_inverters', 0.01, '%')} "
        f"of VDD.",

        f"Cell VDD charge. The GDI NMOS barely conducts, because the transmission gate holds "
        f"A within a threshold of X. What remains is coupling to the NWell, bounded by the "
        f"GDI PMOS gate and three PMOS diffusions times VDD, "
        f"{quantity('coupling', 1e-15, 'fC')}. This is a bound and not an estimate.",

        f"Energy. C V^2 is 300 fF x (1.20 V)^2 = {quantity('energy', 1e-15, 'fJ')}. With the "
        f"cell's VDD charge near zero, the plan's figure is about "
        f"{show(-estimate['energy'], 1e-15, 'fJ')}.",
    ]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

Figure = collections.namedtuple("Figure", "name case deck value scale unit hand bound")


def figures(estimate, light, heavy, ramped, disturb_heavy, disturb_inverters):
    swing = heavy["x_end"] - heavy["x_start"]
    load_energy = HEAVY_LOAD * swing ** 2
    internal = heavy["charge_vdd"] * VDD - load_energy
    sta_path = light["delay_in_a"] + ramped["delay_a_x"]
    return [
        Figure("pin_a_charge_over_swing_1fF", 1, "driven_light",
               light["charge_a"] / VDD, 1e-15, "fF", estimate["light"], False),
        Figure("pin_a_charge_over_swing_300fF", 1, "driven_heavy",
               heavy["charge_a"] / VDD, 1e-15, "fF", estimate["heavy"], False),
        Figure("driver_slew_light", 1, "driven_light",
               light["slew_a"], 1e-12, "ps", estimate["slew"], False),
        Figure("driver_delay_light", 1, "driven_light",
               light["delay_in_a"], 1e-12, "ps", estimate["driver"], False),
        Figure("delay_a_x_driven_300fF", 1, "driven_heavy",
               heavy["delay_a_x"], 1e-12, "ps", estimate["path"], False),
        Figure("delay_a_x_ramp_300fF", 1, "ramp_heavy",
               ramped["delay_a_x"], 1e-12, "ps", estimate["ramp"], False),
        Figure("delay_in_x_driven_300fF", 1, "driven_heavy",
               heavy["delay_in_x"], 1e-12, "ps", estimate["path"], False),
        Figure("delay_in_x_sta_estimate", 1, "driven_light and ramp_heavy",
               sta_path, 1e-12, "ps", estimate["driver"] + estimate["ramp"], False),
        Figure("peak_a_300fF", 2, "disturb_heavy",
               disturb_heavy["peak_a"] / VDD, 0.01, "%", estimate["peak_heavy"], False),
        Figure("peak_a_4_inv_1", 2, "disturb_inverters",
               disturb_inverters["peak_a"] / VDD, 0.01, "%", estimate["peak_inverters"], False),
        Figure("cell_vdd_charge", 3, "driven_heavy",
               heavy["charge_vdd"], 1e-15, "fC", estimate["coupling"], True),
        Figure("pin_a_charge", 3, "driven_heavy",
               heavy["charge_a"], 1e-15, "fC", estimate["heavy"] * VDD, False),
        Figure("load_cv2", 3, "driven_heavy",
               load_energy, 1e-15, "fJ", estimate["energy"], False),
        Figure("vdd_charge_times_vdd_minus_load_cv2", 3, "driven_heavy",
               internal, 1e-15, "fJ", -estimate["energy"], False),
    ]


def verdicts(table):
    value = {figure.name: figure.value for figure in table}
    delay_ratio = value["delay_a_x_driven_300fF"] / value["delay_a_x_ramp_300fF"]
    path_ratio = value["delay_in_x_driven_300fF"] / value["delay_in_x_sta_estimate"]
    slower = delay_ratio >= 1.5 and path_ratio >= 1.5
    disturbed = value["peak_a_300fF"] > DISTURB_BOUND
    negative = value["vdd_charge_times_vdd_minus_load_cv2"] < 0
    outcome = {True: "held", False: "did not hold"}
    return [
        f"Case 1 {outcome[slower]} for this schematic. The driven case is taken as much "
        f"slower when both delay ratios reach 1.5. With the inv_1 driver the A to X delay at "
        f"300 fF is {delay_ratio:.2f} times the ideal-ramp delay "
        f"({show(value['delay_a_x_driven_300fF'], 1e-12, 'ps')} against "
        f"{show(value['delay_a_x_ramp_300fF'], 1e-12, 'ps')}). The driver input to X delay is "
        f"{path_ratio:.2f} times the sum that STA would form from the light pin capacitance of "
        f"{show(value['pin_a_charge_over_swing_1fF'], 1e-15, 'fF')}.",
        f"Case 2 {outcome[disturbed]} for this schematic. A held low by inv_1 rises to "
        f"{show(value['peak_a_300fF'], 0.01, '%')} of VDD with 300 fF on X and to "
        f"{show(value['peak_a_4_inv_1'], 0.01, '%')} with four inv_1 inputs. The yardstick is "
        f"the swing bound of {show(DISTURB_BOUND, 0.01, '%')} in the GLEAN architecture, "
        f"section 10.",
        f"Case 3 {outcome[negative]} for this schematic. The plan's internal-energy figure is "
        f"{show(value['vdd_charge_times_vdd_minus_load_cv2'], 1e-15, 'fJ')}, which is negative "
        f"because the load's charge arrives through pin A "
        f"({show(value['pin_a_charge'], 1e-15, 'fC')}) and not from the cell's VDD "
        f"({show(value['cell_vdd_charge'], 1e-15, 'fC')}).",
    ]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def write_report(table, hand_lines, verdict_lines, ramp_duration):
    rows = ["| case | figure | deck | simulated | hand | ratio |",
            "|---|---|---|---|---|---|"]
    for figure in table:
        ratio = "bound" if figure.bound else f"{figure.value / figure.hand:.2f}"
        rows.append(f"| {figure.case} | {figure.name} | {figure.deck} | "
                    f"{show(figure.value, figure.scale, figure.unit)} | "
                    f"{show(figure.hand, figure.scale, figure.unit)} | {ratio} |")
    hand_items = "\n".join(f"{k}. {line}" for k, line in enumerate(hand_lines, 1))
    text = f"""\
# Probe of the 4T XOR diffusion inputs

## 1 Schematic and conditions

The probe simulates the schematic of the planned glean_xor2_1, with no layout. A GDI cell has gate A, PMOS diffusion input B and NMOS diffusion input B_N, and drives X. A transmission gate joins A to X when B = 0 (NMOS gated by B_N, PMOS gated by B). One inverter makes B_N from B. PMOS bulks go to the cell's VDD and NMOS bulks to VSS.

Every device is sg13_lv_nmos w=0.74u l=0.13u or sg13_lv_pmos w=1.12u l=0.13u. These sizes are the probe's assumption, because the cell's widths are not chosen yet.

Every run is one single-threaded ngspice transient at the tt corner, 1.20 V and 25 C, with a time step of at most 10 ps. Pin A and the cell's VDD are measured through 0 V sources in series. Charges are integrated for 20 ns from the edge, and X must settle within 1 % of VDD by then.

The decks are listed in the following table.

| deck | stimulus | load on X |
|---|---|---|
| driven_light | B = 0, A from sg13g2_inv_1 whose input falls in 50 ps | 1 fF |
| driven_heavy | as driven_light | 300 fF |
| ramp_heavy | B = 0, A from an ideal ramp of {show(ramp_duration, 1e-12, 'ps')} (0 to 100 %), so its 20 to 80 % slew equals the driver's slew in driven_light | 300 fF |
| disturb_heavy | A held low by sg13g2_inv_1, B falling from 1 to 0 in 50 ps | 300 fF |
| disturb_inverters | as disturb_heavy | four sg13g2_inv_1 inputs |

## 2 Figures

The simulated figures and their hand calculations are given in the following table. The ratio is simulated over hand, and the probe fails when a ratio lies outside 0.5 to 2, except for the figure whose hand calculation is a bound.

{chr(10).join(rows)}

The STA estimate is the driver's delay into the light pin load plus the ideal-ramp A to X delay.

## 3 Hand calculations

The kit figures below are constants of the probe, taken from the sg13g2_inv_1 tables of the kit's typical Liberty and from the lv model parameters (oxide thickness, junction capacitance per area and per length).

{hand_items}

## 4 Findings

{(chr(10) * 2).join(verdict_lines)}

## 5 Run

The figures were made by the command `{COMMAND}`. It writes its decks and logs under build/probes/xor_diffusion_input/. No other corner, temperature, supply or device size was run, and no layout or extracted netlist exists to run.
"""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("xor_diffusion_input: PDK_ROOT is not set")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_NAME
    RUNS.mkdir(parents=True, exist_ok=True)

    # cases 1 and 3
    light = simulate(kit, "driven_light", driven_deck("driven_light", kit, LIGHT_LOAD),
                     DRIVEN_MEASURES)
    heavy = simulate(kit, "driven_heavy", driven_deck("driven_heavy", kit, HEAVY_LOAD),
                     DRIVEN_MEASURES)
    ramped = simulate(kit, "ramp_heavy",
                      ramp_deck("ramp_heavy", kit, HEAVY_LOAD, light["slew_a"]),
                      RAMP_MEASURES)

    # case 2
    disturb_heavy = simulate(kit, "disturb_heavy", disturb_deck("disturb_heavy", kit, False),
                             DISTURB_MEASURES)
    disturb_inverters = simulate(kit, "disturb_inverters",
                                 disturb_deck("disturb_inverters", kit, True),
                                 DISTURB_MEASURES)

    # settled levels
    for name, values in (("driven_light", light), ("driven_heavy", heavy),
                         ("ramp_heavy", ramped)):
        require_level(name, values, "x_start", 0.0)
        require_level(name, values, "x_end", VDD)
    for name, values in (("disturb_heavy", disturb_heavy),
                         ("disturb_inverters", disturb_inverters)):
        require_level(name, values, "x_start", VDD)
        require_level(name, values, "x_end", 0.0)
    if abs(ramped["slew_a"] / light["slew_a"] - 1) > SLEW_MATCH:
        fail("ramp_heavy", f"slew {ramped['slew_a']:.4g} s does not match "
                           f"the {light['slew_a']:.4g} s of driven_light")

    # figures and report
    estimate = hand()
    table = figures(estimate, light, heavy, ramped, disturb_heavy, disturb_inverters)
    for figure in table:
        print(f"{figure.name} = {show(figure.value, figure.scale, figure.unit)}")
    write_report(table, hand_text(estimate), verdicts(table),
                 light["slew_a"] / (SLEW_HIGH - SLEW_LOW))

    misses = [f"{figure.name} (deck {figure.deck})" for figure in table
              if not figure.bound
              and not 1 / HAND_FACTOR <= figure.value / figure.hand <= HAND_FACTOR]
    if misses:
        sys.exit("xor_diffusion_input: simulated and hand figures differ by more than a "
                 f"factor of {HAND_FACTOR:g}: " + ", ".join(misses))


if __name__ == "__main__":
    main()
