# ---------------------------------------------------------------------------
# char.py  characterisation of the cells at one or more corners
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import pathlib
import sys
import time

import jinja2

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    __package__ = "ocftl"

from ocftl import cells as library
from ocftl import measure
from ocftl.measure import FALL, RISE
from ocftl.session import Session, SessionError

HERE = pathlib.Path(__file__).resolve().parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RAMP_SHARE = 0.6        # a straight ramp's 20% to 80% part of its full length
SETUP_STEPS = 10        # bisection steps of a setup search
SEARCH_STEPS = 12       # bisection steps of a load search
LATE_STEPS = 6          # tries for a data edge late enough to fail a setup
MAX_STEP_S = 10e-12     # largest time step of a transient


class CharError(Exception):
    pass


# ===========================================================================
# Fixtures in the deck
# ===========================================================================
class Fixture:
    def __init__(self, index, cell, ports):
        self.cell = cell.name
        self.spec = cell
        self.prefix = f"c{index}_"
        self.inputs = list(cell.inputs)
        self.outputs = list(cell.pins)
        self.stages = [out.node for out in cell.outputs if out.node]
        self.supply, self.ground = f"v{self.prefix}pwr", f"v{self.prefix}gnd"
        self.instance = f"x{self.prefix}dut"
        known = (*self.inputs, *self.outputs, "VPWR", "VPB", "VGND", "VNB")
        unknown = [port for port in ports if port not in known]
        if unknown or set(self.inputs + self.outputs) - set(ports):
            raise CharError(f"{cell.name}: netlist ports {ports} do not match the cell's pins")
        rails = {"VPWR": "pwr", "VPB": "pwr", "VGND": "gnd", "VNB": "gnd"}
        self.connections = [self.prefix + rails.get(port, port.lower()) for port in ports]

    def node(self, pin):
        """The deck's net of a pin, or of a labelled stage node inside the cell."""
        if pin in self.stages:
            return f"{self.instance}.{pin.lower()}"
        return self.prefix + pin.lower()

    def source(self, pin):
        return f"v{self.prefix}{pin.lower()}"

    def load(self, pin):
        return f"c{self.prefix}load_{pin.lower()}"


def models_file(kit="sky130A"):
    path = pathlib.Path(PDK_ROOT) / kit / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise CharError(f"no device models for kit {kit}: {path} is missing")
    return path


def render(corner, netlists, fixtures, models):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("corner.sp.j2").render(
        corner=corner, models=models, netlists=netlists, fixtures=fixtures)


# ===========================================================================
# Trials
# ===========================================================================
def ramp(slew_ns):
    return slew_ns / RAMP_SHARE * 1e-9


def settle(load_pf):
    """Time for every node to settle after an edge, from the load."""
    return (2.0 + 120.0 * load_pf) * 1e-9


def waveform(level, events, vdd):
    """PWL points of one pin: a start level and ramps (start time, level, slew)."""
    points, last = [0.0, level * vdd], 0.0
    for start, new, slew_ns in sorted(events):
        if start < last:
            raise CharError(f"edges overlap at {start:g} s")
        end = start + ramp(slew_ns)
        points += [start, level * vdd, end, new * vdd]
        level, last = new, end
    return points


class Bench:
    """The corner's ngspice session and its fixtures."""

    def __init__(self, corner, netlist_folder, folder, program="ngspice", kit="sky130A", names=None):
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.fixtures, netlists = {}, []
        for index, name in enumerate(names or library.CELLS):
            netlist = pathlib.Path(netlist_folder) / f"{name}.spice"
            ports = library.ports(netlist, name)
            self.fixtures[name] = Fixture(index, library.cell(name), ports)
            netlists.append(netlist.resolve())
        deck = self.folder / "corner.sp"
        deck.write_text(render(corner, netlists, list(self.fixtures.values()), models_file(kit)))
        self.session = Session(deck, self.folder, program)
        self.count = 0

    def close(self):
        self.session.close()

    def trial(self, cell, start, events, load_pf, stop, output=None):
        """One transient: inputs from start levels through events (time, pin,
        level, slew). The output named carries the load, the others the
        lightest of the grid; with no output named every output carries it."""
        fixture = self.fixtures[cell]
        lines = []
        for pin in fixture.inputs:
            points = waveform(start[pin], [(at, level, slew) for at, name, level, slew in events if name == pin], self.vdd)
            lines.append(f"alter @{fixture.source(pin)}[pwl] = [ {' '.join(f'{value:.9g}' for value in points)} ]")
        for pin in fixture.outputs:
            load = load_pf if output in (None, pin) else library.LIGHTEST_PF
            lines.append(f"alter {fixture.load(pin)} = {load * 1e-12:.6g}")
        # The ramps' corners are breakpoints, so a fast edge needs no smaller
        # step than this; a 3 ps step moved no delay by more than 0.1%.
        lines.append(f"tran {MAX_STEP_S:.4g} {stop:.6g} 0 {MAX_STEP_S:.4g}")
        self.count += 1
        name = f"trial{self.count}.txt"
        vectors = [f"v({fixture.node(pin)})" for pin in fixture.inputs + fixture.outputs + fixture.stages]
        vectors += [f"i({fixture.supply})", f"i({fixture.ground})"] + [f"i({fixture.source(pin)})" for pin in fixture.inputs]
        lines.append(f"wrdata {name} {' '.join(vectors)}")
        lines.append("destroy all")
        for pin in fixture.inputs:
            lines.append(f"alter @{fixture.source(pin)}[pwl] = [ 0 0 1 0 ]")
        try:
            self.session.command("\n".join(lines))
        except SessionError as error:
            raise CharError(f"{cell} at {self.corner.name}: {error}") from error
        path = self.folder / name
        table = measure.read_transient(path, ["time"] + vectors)
        path.unlink()
        return Waves(table, fixture, self.vdd)

    def operating_point(self, cell, levels):
        fixture = self.fixtures[cell]
        lines = [f"alter @{fixture.source(pin)}[pwl] = [ 0 {levels[pin] * self.vdd:.6g} ]" for pin in fixture.inputs]
        self.count += 1
        name = f"op{self.count}.txt"
        vectors = [f"i({fixture.supply})"] + [f"i({fixture.source(pin)})" for pin in fixture.inputs]
        lines += ["op", f"wrdata {name} {' '.join(vectors)}", "destroy all"]
        lines += [f"alter @{fixture.source(pin)}[pwl] = [ 0 0 1 0 ]" for pin in fixture.inputs]
        try:
            self.session.command("\n".join(lines))
        except SessionError as error:
            raise CharError(f"{cell} at {self.corner.name}: {error}") from error
        path = self.folder / name
        table = measure.read_wrdata(path, vectors)
        path.unlink()
        if len(next(iter(table.values()))) != 1:
            raise CharError(f"{cell}: the operating point gave more than one row")
        return table


class Waves:
    def __init__(self, table, fixture, vdd):
        self.table, self.fixture, self.vdd = table, fixture, vdd
        self.time = table["time"]

    def volts(self, pin):
        return self.table[f"v({self.fixture.node(pin)})"]

    def supply_power(self):
        return -self.vdd * self.table[f"i({self.fixture.supply})"]

    def pin_current(self, pin):
        return -self.table[f"i({self.fixture.source(pin)})"]


# ===========================================================================
# Arc measures
# ===========================================================================
EDGE = {0: FALL, 1: RISE}
LEAD = 0.1e-9

# The CLK fall that opens the window leaves a charge on X that depends on
# its slew, and the A-fall arc moves with it (216 ps at a 20 ps CLK slew,
# 225 ps at 50 ps, tt, 10 fF). The edges that lead to a measured state are
# therefore all 50 ps, the slew of signoff's own sequences.
PATH_SLEW_NS = 0.05

# Side states are ranked by one run each at this slew and grid load, and
# only the slowest gets the whole table.
PROBE_SLEW_NS = library.SLEWS_NS[3]
PROBE_LOAD = 3
CQ_PROBE_PF = 0.005


def edge_figures(waves, pin, pin_edge, output, output_edge, at, load_pf, end=None):
    """Delay, slew and internal energy of an output edge caused at a time."""
    time, vdd = waves.time, waves.vdd
    cause, effect = waves.volts(pin), waves.volts(output)
    delay = measure.delay(time, cause, effect, vdd, pin_edge, output_edge, after=at - 1e-12)
    slew = measure.slew(time, effect, vdd, output_edge, after=at - 1e-12)
    energy = internal_energy(waves, at, load_pf, end=end)
    return {"delay": delay * 1e9, "slew": slew * 1e9, "energy": energy * 1e12}


def internal_energy(waves, at, load_pf, end=None):
    """Supply energy from an edge until the next (or the end of the run),
    less the settled power before that end and half the load's CV2."""
    power = waves.supply_power()
    end = waves.time[-1] if end is None else end
    drawn = measure.charge(waves.time, power, at, end)
    inside = (waves.time >= end - 0.2e-9) & (waves.time <= end)
    rest = float(power[inside].mean()) * (end - at)
    load = 0.5 * load_pf * 1e-12 * waves.vdd ** 2
    return drawn - rest - load


def other(edge):
    return FALL if edge == RISE else RISE


class Corner:
    """Every table of every cell at one corner."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd

    # Sequences ------------------------------------------------------------
    def eeftl_path(self, cell, data, clkb, load_pf):
        """Reset, then CLK falls (and CLKB rises for the hold phase): start
        levels, events and the time at which the state is reached."""
        step = settle(load_pf) + ramp(PATH_SLEW_NS)
        start = {**data, "CLK": 1, "CLKB": 0}
        events = [(LEAD, "CLK", 0, PATH_SLEW_NS)]
        ready = LEAD + step
        if clkb:
            events.append((ready, "CLKB", 1, PATH_SLEW_NS))
            ready += step
        return start, events, ready

    def grid(self, slews, loads, run):
        return [[run(slew, load) for load in loads] for slew in slews]

    def clock_to_output(self, cell, output, data, slew_ns, load_pf):
        """C-Q on CLK falling, then the reset edge on CLK rising."""
        spec = library.cell(cell)
        evaluated = FALL if spec.output(output).reset else RISE
        step = settle(load_pf) + ramp(slew_ns)
        rise_at = LEAD + step
        start = {**data, "CLK": 1, "CLKB": 0}
        events = [(LEAD, "CLK", 0, slew_ns), (rise_at, "CLK", 1, slew_ns)]
        waves = self.bench.trial(cell, start, events, load_pf, rise_at + step, output)
        return {evaluated: edge_figures(waves, "CLK", FALL, output, evaluated, LEAD, load_pf, end=rise_at - 1e-12),
                other(evaluated): edge_figures(waves, "CLK", RISE, output, other(evaluated), rise_at, load_pf)}

    def data_edge(self, cell, output, pin, side, before, clkb, slew_ns, load_pf):
        """The data pin moves from before to its other level in the window
        (clkb 0) or the hold phase (clkb 1), and moves the output."""
        spec = library.cell(cell)
        after = side | {pin: 1 - before}
        edge = RISE if library.evaluate(spec.output(output).evaluate, after) else FALL
        start, events, ready = self.eeftl_path(cell, side | {pin: before}, clkb, load_pf)
        events.append((ready, pin, 1 - before, slew_ns))
        waves = self.bench.trial(cell, start, events, load_pf, ready + settle(load_pf) + ramp(slew_ns), output)
        return {edge: edge_figures(waves, pin, EDGE[1 - before], output, edge, ready, load_pf)}

    def static_arcs(self, cell, slews, loads):
        spec = library.cell(cell)
        pin, output = spec.data[0], spec.pins[0]
        rises_with_low = spec.sense(pin, output, {}) < 0

        def run(slew_ns, load_pf):
            result = {}
            for level in (0, 1):
                step = settle(load_pf) + ramp(slew_ns)
                waves = self.bench.trial(cell, {pin: level}, [(LEAD, pin, 1 - level, slew_ns)], load_pf, LEAD + step)
                output_edge = RISE if (level == 1) == rises_with_low else FALL
                result[output_edge] = edge_figures(waves, pin, EDGE[1 - level], output, output_edge, LEAD, load_pf)
            return result
        return {pin: self.grid(slews, loads, run)}

    # Setup of a data edge against CLKB ----------------------------------------
    def setup(self, cell, output, pin, side, before, clkb_slew, data_slew, load_pf):
        """Least time from the data pin's 50% to CLKB's 50% that still lets
        the output reach its evaluate level and stay there through the hold
        phase.

        Behind an inverter it is the stage node that must get there before
        CLKB freezes it, and the output's load cannot move that node, so
        such an output is judged at its stage node with the lightest load."""
        spec = library.cell(cell)
        out = spec.output(output)
        target = int(library.evaluate(out.evaluate, side | {pin: 1 - before}))
        judged = output
        if out.node:
            judged, target, load_pf = out.node, 1 - target, library.LIGHTEST_PF
        step = settle(load_pf) + ramp(max(clkb_slew, data_slew))

        def passes(lead):
            start, events, ready = self.eeftl_path(cell, side | {pin: before}, False, load_pf)
            clkb_at = ready + step
            data_at = clkb_at + ramp(clkb_slew) / 2 - lead - ramp(data_slew) / 2
            events += [(data_at, pin, 1 - before, data_slew), (clkb_at, "CLKB", 1, clkb_slew)]
            waves = self.bench.trial(cell, start, events, load_pf,
                                     clkb_at + step + ramp(clkb_slew) + ramp(data_slew), output)
            return measure.settles(waves.time, waves.volts(judged), target * self.vdd, 0.1 * self.vdd,
                                   waves.time[-1] - 0.2e-9)

        # The data may move a little after CLKB's 50% point and still get
        # through while X is rising, so the failing end is searched for.
        late = failing_late(passes, -ramp(clkb_slew), ramp(clkb_slew) + ramp(data_slew) + 0.05e-9)
        return least_passing(passes, late, step - ramp(data_slew), SETUP_STEPS) * 1e9

    # Input pins ---------------------------------------------------------------
    def input_pin(self, cell, pin, state, slew_ns, load_pf):
        """Charge over swing and internal energy of an input edge that leaves
        the outputs where they are: a rise, then a fall."""
        spec = library.cell(cell)
        step = settle(load_pf) + ramp(slew_ns)
        if spec.kind == "eeftl" and pin == "CLKB":
            start, events, ready = self.eeftl_path(cell, {name: state[name] for name in spec.data}, False, load_pf)
        elif spec.kind == "eeftl" and pin == "CLK":
            start, events, ready = {**state, "CLK": 0, "CLKB": 0}, [], LEAD
            # CLK starts low here, so its first edge is a rise
        else:
            start, events, ready = {pin: 0} | state, [], LEAD
        first_level = start[pin]
        events += [(ready, pin, 1 - first_level, slew_ns), (ready + step, pin, first_level, slew_ns)]
        waves = self.bench.trial(cell, start, events, load_pf, ready + 2 * step)
        quiet = spec.kind == "eeftl"
        for output in spec.pins:
            values = waves.volts(output)
            levels = [measure.value_at(waves.time, values, at) > self.vdd / 2
                      for at in (ready, ready + step, ready + 2 * step - 1e-12)]
            if quiet and len(set(levels)) > 1:
                raise CharError(f"{cell}: {pin} moved {output} in state {state}")
        result = {}
        for at, edge in ((ready, EDGE[1 - first_level]), (ready + step, EDGE[first_level])):
            end = at + step - 1e-12
            moved = measure.charge(waves.time, waves.pin_current(pin), at, end)
            power = waves.supply_power()
            inside = (waves.time >= end - 0.2e-9) & (waves.time <= end)
            settled = float(power[inside].mean())
            energy = measure.charge(waves.time, power, at, end) - settled * (end - at)
            # a static cell's input energy is part of its output's arcs
            result[edge] = {"capacitance": abs(moved) / self.vdd * 1e12, "energy": energy * 1e12 if quiet else None}
        if spec.kind == "eeftl" and pin == "CLKB":
            # CLKB falls only after CLK has risen, from a state that legal
            # leaves out, so its fall with CLK low cannot happen in use. That
            # fall also restarts the contention, which then creeps up as X
            # drifts, and leaves no settled figure. The table is zeros, the
            # Liberty's way of stating an edge that cannot happen.
            result[EDGE[first_level]]["energy"] = 0.0
        return result

    # Leakage -----------------------------------------------------------------
    def leakage(self, cell, state):
        """Power from every source at the operating point of a resting state.
        A hold state's floating nodes take their DC levels, as in signoff's
        own leakage runs."""
        spec = library.cell(cell)
        levels = {pin: state[pin] for pin in spec.inputs}
        table = self.bench.operating_point(cell, levels)
        fixture = self.bench.fixtures[cell]
        power = -self.vdd * table[f"i({fixture.supply})"][0]
        for pin, level in levels.items():
            power -= level * self.vdd * table[f"i({fixture.source(pin)})"][0]
        return float(power) * 1e9

    # Load limits ---------------------------------------------------------------
    def largest_load(self, within, highest=0.2):
        return largest_within(within, library.LIGHTEST_PF, highest, SEARCH_STEPS)


# ===========================================================================
# Arcs of an EE-FTL cell
# ===========================================================================
@dataclasses.dataclass
class Candidate:
    """One way of making an output edge: a side state and, for a data pin,
    its starting level and the phase (CLKB) in which it moves."""
    output: str
    side: dict
    pin: str = "CLK"
    before: int = None
    clkb: int = 0

    def run(self, work, cell, slew_ns, load_pf):
        if self.pin == "CLK":
            return work.clock_to_output(cell, self.output, self.side, slew_ns, load_pf)
        return work.data_edge(cell, self.output, self.pin, self.side, self.before, self.clkb, slew_ns, load_pf)

    def state(self):
        found = dict(self.side)
        if self.pin != "CLK":
            found |= {self.pin: self.before, "CLKB": self.clkb}
        return found


def slowest_candidate(work, cell, candidates, edge, load_pf):
    """The candidate whose output edge is slowest at the probe point."""
    found = []
    for candidate in candidates:
        figures = candidate.run(work, cell, PROBE_SLEW_NS, load_pf)[edge]
        found.append((candidate, figures["delay"], figures))
    return slowest_state(found)[0]


def slower_phase(work, cell, choices, edge, slew_ns, load_pf):
    found = []
    for candidate in choices:
        figures = candidate.run(work, cell, slew_ns, load_pf)[edge]
        found.append((candidate, figures["delay"], figures))
    candidate, _, figures = slowest_state(found)
    if len(choices) > 1:
        figures = figures | {"state": {"CLKB": candidate.clkb}}
    return {edge: figures}


def evaluated_states(spec, output):
    """Data states in which the output leaves its reset level at C-Q."""
    out = spec.output(output)
    return [data for data in data_states(spec)
            if int(library.evaluate(out.evaluate, data)) != out.reset]


def side_condition(sides):
    terms = [condition(side) for side in sides]
    return terms[0] if len(terms) == 1 else "(" + "|".join(terms) + ")"


def data_arc_plans(spec, output, pin):
    """(sense, when, output edge, pin level before, candidates) of every
    timing group from a data pin to an output. Sides with opposite senses
    get their own groups, told apart by a condition on the other pins."""
    sides = spec.sensitising(pin, output)
    if not sides:
        raise CharError(f"{spec.name}: pin {pin} never sets {output}")
    by_sense = {sense: [side for side in sides if spec.sense(pin, output, side) == sense] for sense in (1, -1)}
    by_sense = {sense: found for sense, found in by_sense.items() if found}
    plans = []
    for sense, group in by_sense.items():
        for before in (0, 1):
            after_level = before ^ 1 if sense > 0 else before
            edge = RISE if after_level else FALL
            # a move that needs a stage to rise only works in the window
            in_hold = all(spec.holds(output, side | {pin: before}, side | {pin: 1 - before}) for side in group)
            when = "!CLK" if in_hold else "!CLK&!CLKB"
            if len(by_sense) > 1:
                when += "&" + side_condition(group)
            candidates = [Candidate(output, side, pin, before, clkb)
                          for side in group for clkb in ((0, 1) if in_hold else (0,))]
            plans.append(("positive_unate" if sense > 0 else "negative_unate", when, edge, before, candidates))
    return plans


def setup_plans(spec):
    """(data pin, level before its edge) -> the candidates of every edge that
    must reach the outputs within the window."""
    plans = {}
    for pin in spec.data:
        for before in (0, 1):
            pending = []
            for output in spec.pins:
                for side in spec.sensitising(pin, output):
                    if not spec.holds(output, side | {pin: before}, side | {pin: 1 - before}):
                        pending.append(Candidate(output, side, pin, before, 0))
            if pending:
                plans[pin, before] = pending
    return plans


def eeftl_arcs(work, spec, slews, loads, outputs):
    """Timing groups of some outputs."""
    cell, arcs = spec.name, []
    for output in outputs:
        out = spec.output(output)
        grid_loads = loads[output]
        probe_load = grid_loads[PROBE_LOAD]

        # C-Q and reset, in the slowest state that evaluates the stage high
        evaluated = FALL if out.reset else RISE
        candidates = [Candidate(output, data) for data in evaluated_states(spec, output)]
        chosen = slowest_candidate(work, cell, candidates, evaluated, probe_load)
        table = work.grid(slews, grid_loads, lambda slew, load: chosen.run(work, cell, slew, load))
        arcs.append({"related": "CLK", "output": output, "when": None, "state": chosen.state(),
                     "sense": "positive_unate" if out.reset else "negative_unate",
                     "edges": {RISE: table, FALL: table}})

        # data pins
        for pin in spec.data:
            for sense, when, edge, before, candidates in data_arc_plans(spec, output, pin):
                chosen = slowest_candidate(work, cell, candidates, edge, probe_load)
                # A fall that the hold phase allows takes the slower phase point by point.
                modes = sorted({candidate.clkb for candidate in candidates})
                choices = [dataclasses.replace(chosen, clkb=clkb) for clkb in modes]
                table = work.grid(slews, grid_loads,
                                  lambda slew, load: slower_phase(work, cell, choices, edge, slew, load))
                arcs.append({"related": pin, "output": output, "when": when, "state": chosen.state(),
                             "sense": sense, "edges": {edge: table}})

    return arcs


def window_setups(work, spec, loads, max_capacitance):
    """The window setup of every data edge whose effect cannot wait for the hold phase."""
    cell, setup = spec.name, {}
    for (pin, before), pending in setup_plans(spec).items():
        found = []
        for candidate in pending:
            edge = RISE if library.evaluate(spec.output(candidate.output).evaluate,
                                            candidate.side | {pin: 1 - before}) else FALL
            figures = candidate.run(work, cell, PROBE_SLEW_NS, loads[candidate.output][PROBE_LOAD])[edge]
            found.append((candidate, figures["delay"], figures))
        chosen = slowest_state(found)[0]
        constraint = "rise_constraint" if before == 0 else "fall_constraint"
        limit = max_capacitance[chosen.output]
        setup.setdefault(pin, {})[constraint] = {
            "state": chosen.state(), "output": chosen.output,
            "table": [[work.setup(cell, chosen.output, pin, chosen.side, before, clkb_slew, data_slew, limit)
                       for data_slew in library.SETUP_SLEWS_NS] for clkb_slew in library.SETUP_SLEWS_NS]}
    return setup


# ===========================================================================
# Searches
# ===========================================================================
def least_passing(passes, late, early, steps):
    """Bisection for the least lead that passes, between a failing late
    lead and a passing early one; the result passes."""
    if passes(late):
        raise CharError(f"a lead of {late * 1e9:.4g} ns already passes, so the search has no failing end")
    if not passes(early):
        raise CharError(f"a lead of {early * 1e9:.4g} ns still fails")
    for _ in range(steps):
        middle = (late + early) / 2
        late, early = (late, middle) if passes(middle) else (middle, early)
    return early


def failing_late(passes, start, stride, tries=LATE_STEPS):
    """The first lead from start, later by stride each try, that fails."""
    late = start
    for _ in range(tries):
        if not passes(late):
            return late
        late -= stride
    raise CharError(f"a lead of {late * 1e9:.4g} ns still passes after {tries} tries")


def largest_within(within, lowest, highest, steps):
    """Log bisection for the largest load that keeps within a limit; the result keeps within it."""
    if not within(lowest):
        raise CharError(f"even {lowest * 1e3:g} fF is over the limit")
    if within(highest):
        return highest
    low, high = lowest, highest
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if within(middle) else (low, middle)
    return low


def slowest_state(found):
    """(state, delay, figures) of the slowest of several side states."""
    if not found:
        raise CharError("no side state was simulated")
    return max(found, key=lambda entry: entry[1])


# ===========================================================================
# A whole cell
# ===========================================================================
def floor_to(value, step):
    return math.floor(value / step + 1e-9) * step


def parts(spec):
    """Pieces of a cell's work that can run in sessions of their own: one
    for the arcs of each output of a cell with several, and one for its
    pins, setups and leakage."""
    if len(spec.pins) == 1:
        return [None]
    return list(spec.pins) + ["pins"]


def characterise(corner_name, netlist_folder, folder, program="ngspice", kit="sky130A", names=None, part=None):
    """Results of some cells (all by default) at one corner, in one session."""
    corner = library.corner(corner_name)
    names = list(names or library.CELLS)
    begun = time.monotonic()
    bench = Bench(corner, netlist_folder, folder, program, kit, names)
    try:
        work = Corner(bench)
        result = {"corner": dataclass_dict(corner), "cells": {}}
        for name in names:
            result["cells"][name] = characterise_cell(work, library.cell(name), corner, part)
        result["trials"] = bench.count
    finally:
        bench.close()
    result["seconds"] = round(time.monotonic() - begun, 1)
    return result


def merge(spec, pieces):
    """One cell's entry from the entries of its parts, in output order."""
    if len(pieces) == 1:
        return pieces[0]
    entry = {"area": pieces[0]["area"], "slews": pieces[0]["slews"], "arcs": [],
             "limits": {}, "max_capacitance": {}, "loads": {}}
    for piece in pieces:
        for key in ("limits", "max_capacitance", "loads"):
            entry[key].update(piece[key])
        if "setup" in piece:
            for key in ("setup", "inputs", "leakage", "contention_nw"):
                entry[key] = piece[key]
    for output in spec.pins:
        entry["arcs"] += [arc for piece in pieces for arc in piece["arcs"] if arc["output"] == output]
    return entry


def output_limit(work, spec, output, corner):
    """Largest load of an output, and the figures that set it."""
    name, slews = spec.name, library.SLEWS_NS
    if spec.kind != "eeftl":
        def worst_slew(load):
            figures = work.static_arcs(name, (slews[0],), (load,))[spec.data[0]][0][0]
            return max(figures[RISE]["slew"], figures[FALL]["slew"])
        limit = work.largest_load(lambda load: worst_slew(load) <= library.MAX_TRANSITION_NS, highest=0.5)
        return limit, {"load_by_transition_pf": limit}

    out = spec.output(output)
    evaluated = FALL if out.reset else RISE
    candidates = [Candidate(output, data) for data in evaluated_states(spec, output)]
    chosen = slowest_candidate(work, name, candidates, evaluated, CQ_PROBE_PF)

    def clock(slew, load):
        return chosen.run(work, name, slew, load)

    if out.reset:
        # An output behind an inverter: its load leaves the stage's window alone.
        def within(load):
            figures = clock(slews[0], load)
            return max(figures[RISE]["slew"], figures[FALL]["slew"]) <= library.MAX_TRANSITION_NS
        limit = work.largest_load(within, highest=0.5)
        return limit, {"load_by_transition_pf": limit, "state": chosen.state()}

    window = corner.window_ns or library.CORNERS["tt_025C_1v80"].window_ns
    by_window = work.largest_load(
        lambda load: library.WINDOW_MARGIN * clock(library.WINDOW_CLK_SLEW_NS, load)[RISE]["delay"] <= window)
    by_slew = work.largest_load(lambda load: clock(slews[0], load)[RISE]["slew"] <= library.MAX_TRANSITION_NS)
    return min(by_window, by_slew), {
        "window_ns": window, "window_measured": corner.window_ns is not None,
        "load_by_window_pf": by_window, "load_by_transition_pf": by_slew, "state": chosen.state()}


def characterise_cell(work, spec, corner, part=None):
    """A cell's results, or one part of them (see parts)."""
    name = spec.name
    slews = library.SLEWS_NS
    entry = {"area": library.area_um2(name), "slews": list(slews), "arcs": [],
             "limits": {}, "max_capacitance": {}, "loads": {}}

    # max_capacitance of each output, and its grid of loads
    for output in ([part] if part in spec.pins else spec.pins):
        limit, figures = output_limit(work, spec, output, corner)
        max_capacitance = round(floor_to(limit, 0.0005), 4)
        if max_capacitance <= library.LIGHTEST_PF:
            raise CharError(f"{name}: max_capacitance of {output} {limit} pF leaves no table")
        entry["limits"][output] = figures
        entry["max_capacitance"][output] = max_capacitance
        entry["loads"][output] = list(library.loads(max_capacitance))

    # Timing, energy, setup
    if spec.kind == "eeftl":
        if part != "pins":
            entry["arcs"] = eeftl_arcs(work, spec, slews, entry["loads"], [part] if part else spec.pins)
        if part is not None and part != "pins":
            return entry
        entry["setup"] = window_setups(work, spec, entry["loads"], entry["max_capacitance"])
    else:
        output = spec.pins[0]
        table = work.static_arcs(name, slews, entry["loads"][output])[spec.data[0]]
        entry["arcs"] = [{"related": spec.data[0], "output": output, "when": None, "state": {},
                          "sense": "negative_unate" if spec.sense(spec.data[0], output, {}) < 0 else "positive_unate",
                          "edges": {RISE: table, FALL: table}}]
        entry["setup"] = {}

    # Input pins: capacitance and internal energy over the slews
    entry["inputs"] = {}
    light = min(loads[1] for loads in entry["loads"].values())
    for pin in spec.inputs:
        entry["inputs"][pin] = {}
        for state in quiet_states(spec, pin):
            entry["inputs"][pin][condition(state)] = [work.input_pin(name, pin, state, slew, light) for slew in slews]

    # Leakage by resting state, and the contention in the window
    entry["leakage"] = {condition(state): work.leakage(name, state) for state in resting_states(spec)}
    if spec.kind == "eeftl":
        entry["contention_nw"] = {condition(state): work.leakage(name, state) for state in contention_states(spec)}
    return entry


def quiet_states(spec, pin):
    """States in which an input can toggle without moving an output, and legally."""
    if spec.kind != "eeftl":
        return [{name: 0 for name in spec.data}]
    if pin == "CLK":
        # the outputs stay at their reset levels only where every pull-down is on
        found = [data for data in data_states(spec)
                 if all(level == 0 for node, level in spec.nodes(data).items() if node not in spec.data)]
        if not found:
            raise CharError(f"{spec.name}: no state leaves every stage low in evaluate")
        return found[-1:]
    if pin == "CLKB":
        # every data pin low, and every data pin high
        return [{name: level for name in spec.data} | {"CLK": 0} for level in (0, 1)]
    return [{name: 0 for name in spec.data if name != pin} | {"CLK": 1, "CLKB": 0}]


def resting_states(spec):
    if spec.kind != "eeftl":
        return [{pin: level} for pin in spec.data for level in (0, 1)]
    found = []
    for data in data_states(spec):
        found.append(data | {"CLK": 1, "CLKB": 0})
        found.append(data | {"CLK": 0, "CLKB": 1})
    return found


def contention_states(spec):
    """Window states with a pull-down on: current flows until CLKB rises."""
    return [data | {"CLK": 0, "CLKB": 0} for data in data_states(spec)
            if any(level == 0 for node, level in spec.nodes(data).items() if node not in spec.data)]


def data_states(spec):
    return [dict(zip(spec.data, bits)) for bits in itertools.product((0, 1), repeat=len(spec.data))]


def condition(state):
    if not state:
        return "1"
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def dataclass_dict(corner):
    return dataclasses.asdict(corner)


# ===========================================================================
# Command line
# ===========================================================================
def run_part(corner_name, name, part, netlists, out, kit):
    folder = pathlib.Path(out) / corner_name / "run" / (name if part is None else f"{name}.{part}")
    result = characterise(corner_name, netlists, folder, kit=kit, names=[name], part=part)
    (folder / "result.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the OCFTL cells with ngspice.")
    parser.add_argument("--corner", action="append", required=True, help="corner name, repeatable")
    parser.add_argument("--cell", action="append", help="cell name, repeatable (default: every cell)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--out", default="build/char", help="one folder for each corner below this")
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice sessions at once")
    args = parser.parse_args(argv)

    for name in args.corner:
        library.corner(name)
    names = args.cell or list(library.CELLS)
    for name in names:
        library.cell(name)

    # One session for each part of a cell at each corner, the largest first
    def size(name):
        spec = library.cell(name)
        return len(spec.data) * (2 if len(spec.pins) > 1 else 1)
    work = [(corner, name, part) for name in sorted(names, key=lambda name: -size(name))
            for part in parts(library.cell(name)) for corner in args.corner]
    found = {corner: {} for corner in args.corner}
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(len(work), args.jobs))) as pool:
        jobs = {pool.submit(run_part, corner, name, part, args.netlists, args.out, args.kit): (corner, name, part)
                for corner, name, part in work}
        for job in concurrent.futures.as_completed(jobs):
            corner, name, part = jobs[job]
            label = name if part is None else f"{name} ({part})"
            try:
                result = job.result()
                found[corner].setdefault(name, []).append((part, result))
                print(f"characterised {label} at {corner}: {result['trials']} transients in {result['seconds']} s")
            except Exception as error:  # every failure of a part is reported, and fails the run
                print(f"characterisation of {label} at {corner} failed: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1

    # One results file for each corner, cells in library order
    for corner, results in found.items():
        merged = {"corner": dataclass_dict(library.corner(corner)), "cells": {}, "trials": 0, "seconds": {}}
        for name in names:
            spec = library.cell(name)
            pieces = sorted(results[name], key=lambda found: parts(spec).index(found[0]))
            merged["cells"][name] = merge(spec, [result["cells"][name] for _, result in pieces])
            merged["trials"] += sum(result["trials"] for _, result in pieces)
            merged["seconds"][name] = max(result["seconds"] for _, result in pieces)
        folder = pathlib.Path(args.out) / corner
        (folder / "results.json").write_text(json.dumps(merged, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
