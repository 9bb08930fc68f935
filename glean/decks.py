# ----------------------------------------------------------------------
# decks.py    ngspice decks of a characterisation and their logs
# ----------------------------------------------------------------------

import dataclasses
import itertools
import pathlib
import re

from glean import describe, spice

STEP       = 10e-12
LIGHT_STEP = 2e-12
LIGHT_LOAD = 10e-15
START      = 20e-12
SETTLE     = 0.005
QUIET      = 1e-6
LIMIT      = 50e-9
EDGES      = ("rise", "fall")


class CharacteriseError(Exception):
    """A cell, corner or run that gives no true table."""

# ----------------------------------------------------------------------
# Corners and their grid
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    vdd:         float
    temperature: float

    @property
    def section(self):
        return f"mos_{self.process}"


@dataclasses.dataclass(frozen=True)
class Setup:
    """What every run of a corner shares: its grid and the kit's thresholds."""
    corner:     Corner
    slews:      tuple
    loads:      tuple
    thresholds: dict

    def ramp(self, slew, edge):
        """The 0 to 100 % time of a straight ramp whose slew thresholds lie slew apart."""
        share = (self.thresholds[f"slew_upper_threshold_pct_{edge}"]
                 - self.thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew / share

    def level(self, kind, edge):
        return self.corner.vdd * self.thresholds[f"{kind}_pct_{edge}"] / 100

    def step(self, load):
        """The largest time step. Under a light load the output's edge lasts only tens
        of ps, and a 10 ps step puts its slew 2 ps high, so the step is 2 ps there."""
        return LIGHT_STEP if load < LIGHT_LOAD else STEP

    def stop(self, slew, edge):
        """The time at which a run that has not settled ends."""
        return START + self.ramp(slew, edge) + LIMIT

    def points(self):
        """Every (slew index, load index) of the grid."""
        return list(itertools.product(range(len(self.slews)), range(len(self.loads))))

    def runs(self):
        """(input edge, slew index, load index) of every transient of a sweep."""
        return [(edge, i, j) for edge in EDGES for i, j in self.points()]

    def at(self, i, j):
        return f"at slew {self.slews[i] * 1e9:g} ns and load {self.loads[j] * 1e12:g} pF"

# ----------------------------------------------------------------------
# Cells and the states that make an output sensitive
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sweep:
    """One input toggled in one state of the others, and each output that follows
    its rising edge with the edge given."""
    pin:     str
    side:    tuple
    changes: tuple

    @property
    def name(self):
        state = "".join(f"_{pin.lower()}{level}" for pin, level in self.side)
        return f"{self.pin.lower()}{state}"


def sweeps(description):
    inputs = description.names("input")
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            changes = []
            for output, function in description.functions.items():
                low = describe.evaluate(function, {**side, pin: 0})
                high = describe.evaluate(function, {**side, pin: 1})
                if low != high:
                    changes.append((output, "rise" if high else "fall"))
            if not changes:
                raise CharacteriseError(
                    f"{description.name}: {pin} toggles no output where "
                    + ", ".join(f"{name} = {level}" for name, level in side.items())
                    + ", and the energy of such a toggle has no table here yet")
            found.append(Sweep(pin, tuple(side.items()), tuple(changes)))
    return found


def states(description):
    """Every input vector, as tuples of (pin, level) in port order."""
    inputs = description.names("input")
    return [tuple(zip(inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(inputs))]

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

def node(description, port):
    use = description.uses()[port]
    return {"power": "vdd", "ground": "vss"}.get(use, port.lower())


def circuit(description, setup, netlist, ports, title):
    """The kit's header, the cell and its supplies."""
    uses = list(description.uses().values())
    for use in ("power", "ground"):
        if uses.count(use) != 1:
            raise CharacteriseError(f"{description.name}: {uses.count(use)} {use} ports, "
                                    "and one is supplied")
    header = spice.deck_header(title, spice.kit_folder(), setup.corner)
    return header.splitlines() + [
        f".include {pathlib.Path(netlist).resolve()}",
        f"vvdd vdd 0 {setup.corner.vdd:g}",
        "vvss vss 0 0",
        f"xdut {' '.join(node(description, port) for port in ports)} {description.name}"]


def sweep_deck(description, setup, netlist, ports, sweep):
    """Every grid point of one input's rising and falling edge in one state."""
    vdd = setup.corner.vdd
    pin = sweep.pin.lower()
    lines = circuit(description, setup, netlist, ports,
                    f"{description.name} {setup.corner.name} {sweep.name}")
    lines += [f"v{other.lower()} {other.lower()} 0 {level * vdd:g}" for other, level in sweep.side]
    lines.append(".param ramp=1e-11 load=1e-15 lo=0 hi=0")
    lines.append(f"v{pin} {pin} 0 pwl(0 {{lo}} {START:g} {{lo}} {{{START:g}+ramp}} {{hi}})")
    lines += [f"c{output.lower()} {output.lower()} 0 {{load}}" for output in description.names("output")]

    # each edge's run stops once the input ramp is over, every output it moves has settled
    # and the supply and input currents have died down, so the energy tail is counted
    for edge in EDGES:
        conditions = [f"time > {{{START:g}+ramp}}"]
        for output, change in sweep.changes:
            if follows(change, edge) == "rise":
                conditions.append(f"v({output.lower()}) > {vdd * (1 - SETTLE):.6g}")
            else:
                conditions.append(f"v({output.lower()}) < {vdd * SETTLE:.6g}")
        conditions += [f"abs(i(vvdd)) < {QUIET:g}", f"abs(i(v{pin})) < {QUIET:g}"]
        lines.append(f"bdone_{edge} done_{edge} 0 v = ({' && '.join(conditions)}) ? 1 : 0")

    lines.append(".control")
    for edge, i, j in setup.runs():
        slew, load = setup.slews[i], setup.loads[j]
        low, high = (0, vdd) if edge == "rise" else (vdd, 0)
        point = f"{edge[0]}_{i}_{j}"
        end = f"t_{point}"
        step = setup.step(load)
        lines += [f"alterparam ramp = {setup.ramp(slew, edge):.6e}",
                  f"alterparam load = {load:.6e}",
                  f"alterparam lo = {low:g}",
                  f"alterparam hi = {high:g}",
                  "reset",
                  f"stop when v(done_{edge}) > 0.5",
                  f"tran {step:g} {setup.stop(slew, edge):.6e} 0 {step:g}",
                  f"let {end} = time[length(time)-1]",
                  f"print {end}",
                  f"meas tran e_{point} integ i(vvdd) from=0 to=$&{end}",
                  f"meas tran q_{point} integ i(v{pin}) from=0 to=$&{end}"]
        for output, change in sweep.changes:
            out = output.lower()
            final = follows(change, edge)
            first, second = ("slew_lower_threshold", "slew_upper_threshold")
            if final == "fall":
                first, second = second, first
            lines += [f"meas tran d_{out}_{point} trig v({pin}) "
                      f"val={setup.level('input_threshold', edge):.6g} {edge}=1 "
                      f"targ v({out}) val={setup.level('output_threshold', final):.6g} {final}=last",
                      f"meas tran s_{out}_{point} trig v({out}) "
                      f"val={setup.level(first, final):.6g} {final}=last "
                      f"targ v({out}) val={setup.level(second, final):.6g} {final}=last",
                      f"let u_{out}_{point} = v({out})[0]",
                      f"let w_{out}_{point} = v({out})[length(time)-1]",
                      f"print u_{out}_{point} w_{out}_{point}"]
        lines += ["destroy all", "delete all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(description, setup, netlist, ports):
    """The power that every source delivers in each static input state (p), and that
    VDD alone delivers (l), which the energy of a sweep counts."""
    vdd = setup.corner.vdd
    lines = circuit(description, setup, netlist, ports,
                    f"{description.name} {setup.corner.name} leakage")
    inputs = description.names("input")
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs]
    lines.append(".control")
    for number, state in enumerate(states(description)):
        lines += [f"alter v{pin.lower()} dc = {level * vdd:g}" for pin, level in state]
        sources = [f"{vdd:g} * i(vvdd)"] + [f"{vdd:g} * i(v{pin.lower()})"
                                            for pin, level in state if level]
        lines += ["op", f"let p_{number} = -({' + '.join(sources)})",
                  f"let l_{number} = -({sources[0]})", f"print p_{number} l_{number}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def follows(change, edge):
    """The output's edge for an input edge, where change is its edge for a rising input."""
    return change if edge == "rise" else opposite(change)

# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

VALUE = spice.MEASURE
WORDY = re.compile(r"^\s*(\w+)\s*=")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def read_values(deck, lines, wanted, meaning):
    """The value of each wanted name in a run's log. A measure that failed or is
    missing is an error that names what it stood for, and so is any error line."""
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match and match.group(1) in wanted:
            if match.group(1) in values:
                raise CharacteriseError(f"deck {deck}: {match.group(1)} is reported twice")
            values[match.group(1)] = float(match.group(2))
            continue
        words = WORDY.match(line)
        if words and words.group(1) in wanted:
            raise CharacteriseError(f"deck {deck}: {meaning(words.group(1))} "
                                    f"reads '{line.strip()}', which is no number")

    failed = [name for name in wanted if name not in values]
    if failed:
        raise CharacteriseError(f"deck {deck}: no value for {meaning(failed[0])}"
                                + (f" and {len(failed) - 1} more" if len(failed) > 1 else ""))
    errors = [line.strip() for line in lines if ERROR.match(line)]
    if errors:
        raise CharacteriseError(f"deck {deck}: ngspice reports '{errors[0]}'")
    return values


def sweep_names(setup, sweep):
    """Every value a sweep deck prints, with the words that name it in an error."""
    names = {}
    for edge, i, j in setup.runs():
        point = f"{edge[0]}_{i}_{j}"
        where = f"{sweep.pin} {edge} where {state_text(sweep.side)} {setup.at(i, j)}"
        names[f"t_{point}"] = f"the end time of {where}"
        names[f"e_{point}"] = f"the supply energy of {where}"
        names[f"q_{point}"] = f"the input charge of {where}"
        for output, change in sweep.changes:
            arc = (f"the arc {sweep.pin} {edge} to {output} {follows(change, edge)} where "
                   f"{state_text(sweep.side)} {setup.at(i, j)}")
            names[f"d_{output.lower()}_{point}"] = f"the delay of {arc} (no 50 % crossing)"
            names[f"s_{output.lower()}_{point}"] = f"the slew of {arc}"
            names[f"u_{output.lower()}_{point}"] = f"the start level of {arc}"
            names[f"w_{output.lower()}_{point}"] = f"the end level of {arc}"
    return names


def leakage_names(description):
    names = {}
    for number, state in enumerate(states(description)):
        names[f"p_{number}"] = f"the leakage where {state_text(state)}"
        names[f"l_{number}"] = f"the leakage from VDD where {state_text(state)}"
    return names


def state_text(side):
    return ", ".join(f"{pin} = {level}" for pin, level in side) or "no other input"
