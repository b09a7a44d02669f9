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
import resource
import sys
import time

import jinja2

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    __package__ = "ocftl"

from ocftl import cells as library
from ocftl import measure
from ocftl import models
from ocftl.measure import FALL, RISE
from ocftl.session import Session, SessionError

HERE = pathlib.Path(__file__).resolve().parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RAMP_SHARE = 0.6        # a straight ramp's 20% to 80% part of its full length
SETUP_RESOLUTION = 2e-12  # width of the last bracket of a setup search
SEARCH_TRIES = 24       # trials of a load or setup search before it gives up
PRINT_STEP_S = 10e-12   # tran's print step, which also sets its first step
MAX_STEP_S = 4e-9       # largest time step of a transient
CHGTOL = 1.5e-16        # the deck's charge tolerance of the truncation error
# A static cell's crowbar current follows its input through the whole ramp,
# where its output moves too slowly for the deck's chgtol to shorten the
# steps: with a 0.65 ns ramp its energy came out 4% high, and 0.2% with
# this one, or with 5 ps steps.
STATIC_CHGTOL = 1e-17
FIRST_SETUP_NS = 0.4    # where the first setup search of a cell starts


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

    def meters(self):
        """(source, node) of the charge meter on the supply and on every input."""
        return [(self.supply, f"{self.prefix}q_pwr")] + [(self.source(pin), f"{self.prefix}q_{pin.lower()}")
                                                          for pin in self.inputs]

    def vectors(self, currents=True):
        """What a run writes: every pin and stage node and the supply
        current and charge, and those of the inputs where asked for."""
        found = [f"v({self.node(pin)})" for pin in self.inputs + self.outputs + self.stages]
        meters = self.meters() if currents else self.meters()[:1]
        for source, node in meters:
            found += [f"i({source})", f"v({node})"]
        return found


def models_file(kit="sky130A"):
    try:
        return models.library_file(kit)
    except models.ModelError as error:
        raise CharError(str(error)) from None


def render(corner, netlists, fixtures, models):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("corner.sp.j2").render(
        corner=corner, models=models, netlists=netlists, fixtures=fixtures, meter_f=METER_F, meter_ohm=METER_OHM,
        chgtol=CHGTOL)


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
        # Only the devices of the cells are loaded: the whole library takes
        # 15 s to read, this cut of it under a second, with the same figures.
        cut = self.folder / "models.spice"
        try:
            models.write(kit, corner.process, netlists, cut)
        except models.ModelError as error:
            raise CharError(str(error)) from None
        deck = self.folder / "corner.sp"
        deck.write_text(render(corner, netlists, list(self.fixtures.values()), cut.resolve()))
        self.session = Session(deck, self.folder, program)
        kept = [vector for fixture in self.fixtures.values() for vector in fixture.vectors()]
        self.command(f"save {' '.join(kept)}")
        self.command("set filetype=binary")
        self.count = 0
        self.simulated = 0.0

    def command(self, text, cell=None):
        try:
            return self.session.command(text)
        except SessionError as error:
            raise CharError(f"{cell or 'deck'} at {self.corner.name}: {error}") from error

    def close(self):
        self.session.close()

    def trial(self, cell, start, events, load_pf, stop, output=None, currents=False, chgtol=CHGTOL):
        """One transient: inputs from start levels through events (time, pin,
        level, slew). The output named carries the load, the others the
        lightest of the grid; with no output named every output carries it.
        Input currents are written only when asked for, and a chgtol other
        than the deck's holds for this run alone."""
        fixture = self.fixtures[cell]
        lines = [] if chgtol == CHGTOL else [f"option chgtol={chgtol:.3g}"]
        for pin in fixture.inputs:
            points = waveform(start[pin], [(at, level, slew) for at, name, level, slew in events if name == pin], self.vdd)
            lines.append(f"alter @{fixture.source(pin)}[pwl] = [ {' '.join(f'{value:.9g}' for value in points)} ]")
        for pin in fixture.outputs:
            load = load_pf if output in (None, pin) else library.LIGHTEST_PF
            lines.append(f"alter {fixture.load(pin)} = {load * 1e-12:.6g}")
        # The ramps' corners are breakpoints, and between them the step
        # follows the deck's truncation error limits (trtol, chgtol), which
        # keep every delay and slew within 1% or 1 ps of a 2 ps fixed step.
        lines.append(f"tran {PRINT_STEP_S:.4g} {stop:.6g} 0 {MAX_STEP_S:.4g}")
        self.count += 1
        self.simulated += stop
        name = f"trial{self.count}.raw"
        vectors = fixture.vectors(currents)
        lines.append(f"write {name} {' '.join(vectors)}")
        lines.append("destroy all")
        if len(self.fixtures) > 1:
            # the other cells of the deck must rest in the next run
            lines += [f"alter @{fixture.source(pin)}[pwl] = [ 0 0 1 0 ]" for pin in fixture.inputs]
        if chgtol != CHGTOL:
            lines.append(f"option chgtol={CHGTOL:.3g}")
        self.command("\n".join(lines), cell)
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
        self.command("\n".join(lines), cell)
        path = self.folder / name
        table = measure.read_wrdata(path, vectors)
        path.unlink()
        if len(next(iter(table.values()))) != 1:
            raise CharError(f"{cell}: the operating point gave more than one row")
        return table


# Each source's current also charges a meter capacitor, so that its charge
# comes from ngspice's own integration: summing sampled currents loses up to
# 5% of an input's charge on a 10 ps ramp where the steps are long. The
# meter's resistor gives it an operating point (the source's current there
# times the resistance), and its time constant of 1 s leaves a run alone.
METER_F = 1e-6
METER_OHM = 1e6


class Waves:
    def __init__(self, table, fixture, vdd):
        self.table, self.fixture, self.vdd = table, fixture, vdd
        self.time = table["time"]

    def volts(self, pin):
        return self.table[f"v({self.fixture.node(pin)})"]

    def charge(self, source, start, end):
        """Charge through a source from start to end: the meter holds it
        less the current of the operating point, which is added back."""
        node = dict(self.fixture.meters())[source]
        meter = self.table[f"v({node})"]
        first = self.table[f"i({source})"][0]
        held = measure.value_at(self.time, meter, end) - measure.value_at(self.time, meter, start)
        return held * METER_F + first * (end - start)

    def supply_energy(self, start, end):
        return -self.vdd * self.charge(self.fixture.supply, start, end)

    def pin_charge(self, pin, start, end):
        return -self.charge(self.fixture.source(pin), start, end)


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

# The data edge of a window setup is ranked by one run of each side state
# at this slew and grid load, and the slowest is searched.
PROBE_SLEW_NS = library.SLEWS_NS[3]
PROBE_LOAD = 3
LIMIT_ROUNDS = 4        # checks of max_capacitance against every arc and slew

# The output of a window history must stand within this share of the supply
# of its rail when the pin moves.
HISTORY_BAND = 0.2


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
    end = waves.time[-1] if end is None else end
    drawn = waves.supply_energy(at, end)
    rest = settled_power(waves, end) * (end - at)
    load = 0.5 * load_pf * 1e-12 * waves.vdd ** 2
    return drawn - rest - load


def settled_power(waves, end, span=0.2e-9):
    """Mean supply power over the last span before a time."""
    return waves.supply_energy(end - span, end) / span


def other(edge):
    return FALL if edge == RISE else RISE


class Corner:
    """Every table of every cell at one corner."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.runs = {}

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

    def window_history(self, cell, output, pin, side, high, slew_ns, load_pf):
        """Three data edges in one window. The pin stands at high, the level
        at which the output's stage evaluates high, from reset, so the stage
        rises in its C-Q; it then moves three times at the table's slew, a
        step apart: the stage is pulled low (the D-Q edge after a C-Q rise),
        released, and pulled low again. The last two are the edges of a
        stage that rose in its C-Q and was pulled low by the pin, as every
        stage of a ripple is. One figure set for each move, in order."""
        spec = library.cell(cell)
        out = spec.output(output)
        step = settle(load_pf) + ramp(slew_ns)
        start, events, ready = self.eeftl_path(cell, side | {pin: high}, False, load_pf)
        moves = [(ready + index * step, level) for index, level in enumerate((1 - high, high, 1 - high))]
        events += [(at, pin, level, slew_ns) for at, level in moves]
        waves = self.bench.trial(cell, start, events, load_pf, moves[-1][0] + step, output)
        edges = [RISE if library.evaluate(out.evaluate, side | {pin: level}) else FALL for _, level in moves]
        for index, ((at, level), edge) in enumerate(zip(moves, edges)):
            standing = measure.value_at(waves.time, waves.volts(output), at)
            if (standing > HISTORY_BAND * self.vdd) if edge == RISE else (standing < (1 - HISTORY_BAND) * self.vdd):
                raise CharError(f"{cell}: {output} at {standing:.3f} V when {pin} moves to {level} "
                                f"(move {index + 1} of the window history, side {side})")
        found = []
        for index, ((at, level), edge) in enumerate(zip(moves, edges)):
            end = moves[index + 1][0] - 1e-12 if index + 1 < len(moves) else None
            found.append({edge: edge_figures(waves, pin, EDGE[level], output, edge, at, load_pf, end=end)})
        return found

    def static_arcs(self, cell, slews, loads):
        spec = library.cell(cell)
        pin, output = spec.data[0], spec.pins[0]
        rises_with_low = spec.sense(pin, output, {}) < 0

        def run(slew_ns, load_pf):
            result = {}
            for level in (0, 1):
                step = settle(load_pf) + ramp(slew_ns)
                waves = self.bench.trial(cell, {pin: level}, [(LEAD, pin, 1 - level, slew_ns)], load_pf, LEAD + step,
                                         chgtol=STATIC_CHGTOL)
                output_edge = RISE if (level == 1) == rises_with_low else FALL
                result[output_edge] = edge_figures(waves, pin, EDGE[1 - level], output, output_edge, LEAD, load_pf)
            return result
        return {pin: self.grid(slews, loads, run)}

    # Setup of a data edge against CLKB ----------------------------------------
    def setup(self, cell, output, pin, side, before, clkb_slew, data_slew, load_pf, guess_ns, spread_ns):
        """Least time from the data pin's 50% to CLKB's 50% that still lets
        the output reach its evaluate level and stay there through the hold
        phase, searched for from a guess.

        Behind an inverter it is the stage node that must get there before
        CLKB freezes it, and the output's load cannot move that node, so
        such an output is judged at its stage node with the lightest load."""
        spec = library.cell(cell)
        out = spec.output(output)
        target = int(library.evaluate(out.evaluate, side | {pin: 1 - before}))
        judged = output
        if out.node:
            judged, target, load_pf = out.node, 1 - target, library.LIGHTEST_PF
        tail = settle(load_pf) + ramp(max(clkb_slew, data_slew)) + ramp(clkb_slew) + ramp(data_slew)
        start, path, ready = self.eeftl_path(cell, side | {pin: before}, False, load_pf)

        def passes(lead):
            # The earlier of the two edges starts once the window has settled.
            # The output is judged a fixed time after CLKB, because near the
            # boundary it settles slowly and a later look passes more leads.
            gap = ramp(data_slew) / 2 + lead - ramp(clkb_slew) / 2
            data_at, clkb_at = ready + max(0.0, -gap), ready + max(0.0, gap)
            events = path + [(data_at, pin, 1 - before, data_slew), (clkb_at, "CLKB", 1, clkb_slew)]
            stop = max(clkb_at + tail, data_at + ramp(data_slew) + settle(load_pf))
            waves = self.bench.trial(cell, start, events, load_pf, stop, output)
            return measure.settles(waves.time, waves.volts(judged), target * self.vdd, 0.1 * self.vdd,
                                   waves.time[-1] - 0.2e-9)

        return least_passing_near(passes, guess_ns * 1e-9, spread_ns * 1e-9) * 1e9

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
        waves = self.bench.trial(cell, start, events, load_pf, ready + 2 * step, currents=True)
        quiet = spec.kind == "eeftl" and not (pin == "CLK" and clk_moves_an_output(spec))
        for output in spec.pins:
            values = waves.volts(output)
            levels = [measure.value_at(waves.time, values, at) > self.vdd / 2
                      for at in (ready, ready + step, ready + 2 * step - 1e-12)]
            if quiet and len(set(levels)) > 1:
                raise CharError(f"{cell}: {pin} moved {output} in state {state}")
        result = {}
        for at, edge in ((ready, EDGE[1 - first_level]), (ready + step, EDGE[first_level])):
            end = at + step - 1e-12
            moved = waves.pin_charge(pin, at, end)
            energy = waves.supply_energy(at, end) - settled_power(waves, end) * (end - at)
            # a static cell's input energy is part of its output's arcs, and
            # so is that of a CLK whose every edge moves an output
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
    def largest_load(self, figure, limit, highest=0.2):
        return largest_within(figure, limit, library.LIGHTEST_PF, highest, library.LIGHTEST_PF)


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
    after_cq: bool = False   # the stage rose in its C-Q and was pulled low by the pin first

    def run(self, work, cell, slew_ns, load_pf):
        """Figures of the candidate's edges at a grid point, simulated once
        for the probe, the grid and the load search alike. In the window the
        D-Q edge after a C-Q rise and both edges after a C-Q rise and a
        pull-down come from one run (Corner.window_history)."""
        if self.pin != "CLK" and self.clkb == 0:
            spec = library.cell(cell)
            high = stage_high(spec, self.output, self.pin, self.side)
            if self.after_cq or self.before == high:
                key = (cell, self.output, self.pin, "history", tuple(sorted(self.side.items())), slew_ns, load_pf)
                if key not in work.runs:
                    work.runs[key] = work.window_history(cell, self.output, self.pin, self.side, high, slew_ns,
                                                         load_pf)
                # move 1: the D-Q edge right after the C-Q rise; after the
                # pull-down, move 2 releases the stage and move 3 pulls it low
                move = 0 if not self.after_cq else 2 if self.before == high else 1
                return work.runs[key][move]
        if self.after_cq:
            raise CharError(f"{cell}: a history after a C-Q rise needs the window")
        key = (cell, self.output, self.pin, self.before, self.clkb, tuple(sorted(self.side.items())), slew_ns, load_pf)
        if key not in work.runs:
            if self.pin == "CLK":
                work.runs[key] = work.clock_to_output(cell, self.output, self.side, slew_ns, load_pf)
            else:
                work.runs[key] = work.data_edge(cell, self.output, self.pin, self.side, self.before, self.clkb,
                                                slew_ns, load_pf)
        return work.runs[key]

    def state(self):
        found = dict(self.side)
        if self.pin != "CLK":
            found |= {self.pin: self.before, "CLKB": self.clkb}
        if self.after_cq:
            found["history"] = "after a C-Q rise and a pull-down"
        return found


def stage_high(spec, output, pin, side):
    """The level of a data pin at which the output's stage evaluates high
    (the output leaves its reset level), with the other pins at side."""
    out = spec.output(output)
    levels = [level for level in (0, 1)
              if int(library.evaluate(out.evaluate, side | {pin: level})) != out.reset]
    if len(levels) != 1:
        raise CharError(f"{spec.name}: {pin} does not set {output} with {side}")
    return levels[0]


def worst_of(work, cell, choices, slew_ns, load_pf):
    """One grid entry of a timing group from every way (side state and
    phase) that its when allows: for each edge the slowest delay, the
    largest slew, and the energy of the run with the slowest delay."""
    runs = [(choice, choice.run(work, cell, slew_ns, load_pf)) for choice in choices]
    if not runs:
        raise CharError(f"{cell}: no side state to run")
    edges = set(runs[0][1])
    if any(set(figures) != edges for _, figures in runs):
        raise CharError(f"{cell}: the side states of a group give different edges")
    entry = {}
    for edge in sorted(edges):
        slowest, _, figures = slowest_state([(choice, found[edge]["delay"], found[edge]) for choice, found in runs])
        widest, _, _ = slowest_state([(choice, found[edge]["slew"], found[edge]) for choice, found in runs])
        point = dict(figures, slew=max(found[edge]["slew"] for _, found in runs))
        if len(runs) > 1:
            point["state"] = slowest.state()
            point["slew_state"] = widest.state()
        entry[edge] = point
    return entry


def evaluated_states(spec, output):
    """Data states in which the output leaves its reset level at C-Q."""
    out = spec.output(output)
    return [data for data in data_states(spec)
            if int(library.evaluate(out.evaluate, data)) != out.reset]


def clock_candidates(spec, output):
    """The C-Q and reset runs of an output: one for each evaluated state."""
    return [Candidate(output, data) for data in evaluated_states(spec, output)]


def output_candidates(spec, output):
    """Every run of every timing group of an EE-FTL output."""
    found = clock_candidates(spec, output)
    for pin in spec.data:
        for *_, candidates in data_arc_plans(spec, output, pin):
            found += candidates
    return found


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
            # each side in each phase, and in the window also after the
            # stage rose in its C-Q and was pulled low by the pin
            candidates = [Candidate(output, side, pin, before, clkb)
                          for side in group for clkb in ((0, 1) if in_hold else (0,))]
            candidates += [Candidate(output, side, pin, before, 0, after_cq=True) for side in group]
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

        # C-Q and reset: every entry from every state that evaluates the
        # stage high, since the group has no when
        candidates = clock_candidates(spec, output)
        table = work.grid(slews, grid_loads, lambda slew, load: worst_of(work, cell, candidates, slew, load))
        arcs.append({"related": "CLK", "output": output, "when": None,
                     "states": [candidate.state() for candidate in candidates],
                     "sense": "positive_unate" if out.reset else "negative_unate",
                     "edges": {RISE: table, FALL: table}})

        # data pins: every entry from every side state and phase of the group
        for pin in spec.data:
            for sense, when, edge, before, candidates in data_arc_plans(spec, output, pin):
                table = work.grid(slews, grid_loads,
                                  lambda slew, load: worst_of(work, cell, candidates, slew, load))
                arcs.append({"related": pin, "output": output, "when": when,
                             "states": [candidate.state() for candidate in candidates],
                             "sense": sense, "edges": {edge: table}})

    return arcs


def window_setups(work, spec, loads, max_capacitance):
    """The window setup of every data edge whose effect cannot wait for the hold phase."""
    cell, setup, earlier = spec.name, {}, {}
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
        slews = library.SETUP_SLEWS_NS
        table = [[None] * len(slews) for _ in slews]
        for row, clkb_slew in enumerate(slews):
            for column, data_slew in enumerate(slews):
                guess, spread = setup_guess(table, row, column, earlier.get(before))
                table[row][column] = work.setup(cell, chosen.output, pin, chosen.side, before,
                                                clkb_slew, data_slew, limit, guess, spread)
        earlier[before] = table
        setup.setdefault(pin, {})[constraint] = {"state": chosen.state(), "output": chosen.output, "table": table}
    return setup


# ===========================================================================
# Searches
# ===========================================================================
class Tries:
    """A search's trials, each run once, and no more than a set number."""

    def __init__(self, run, limit=SEARCH_TRIES, what="search"):
        self.run, self.limit, self.what, self.found = run, limit, what, {}

    def __call__(self, point):
        if point not in self.found:
            if len(self.found) >= self.limit:
                raise CharError(f"the {self.what} did not settle in {self.limit} trials")
            self.found[point] = self.run(point)
        return self.found[point]


def least_passing_near(passes, guess, spread, resolution=SETUP_RESOLUTION, tries=SEARCH_TRIES):
    """Least lead that passes: a bracket of a failing and a passing lead,
    widened from guess +- spread until it holds both, then halved until it
    is no wider than the resolution. The result passes."""
    judge = Tries(passes, tries, "setup search")
    low, high, width = guess - spread, guess + spread, 2 * spread
    while judge(low):
        width *= 2
        low, high = low - width, low
    while not judge(high):
        width *= 2
        low, high = high, high + width
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        low, high = (low, middle) if judge(middle) else (middle, high)
    return high


def largest_within(figure, limit, lowest, highest, unit):
    """Largest load, a whole number of units, whose figure (growing with the
    load) stays within a limit. The crossing is found by interpolating the
    figure between the ends of the bracket, which narrows by at least a unit
    at each trial and is halved when one end stays put twice."""
    value = Tries(lambda count: figure(count * unit), what="load search")
    low, high = round(lowest / unit), math.floor(highest / unit + 1e-9)
    if value(low) > limit:
        raise CharError(f"even {lowest * 1e3:g} fF is over the limit")
    if value(high) <= limit:
        return high * unit
    moved = []
    while high - low > 1:
        if moved[-2:] in (["low", "low"], ["high", "high"]):
            count = (low + high) // 2
        else:
            crossing = low + (limit - value(low)) * (high - low) / (value(high) - value(low))
            count = min(max(math.floor(crossing), low + 1), high - 1)
        if value(count) <= limit:
            low = count
            moved.append("low")
        else:
            high = count
            moved.append("high")
    return low * unit


def setup_guess(table, row, column, earlier):
    """Starting lead and half-width (ns) for one entry of a setup table.
    The last table of the same edge measured on this cell gives the shape,
    moved by how far its neighbours in this table lay from it; with no such
    table the neighbours alone give a wider guess, on the same additive
    model of the two slews."""
    def known(source, i, j):
        return source[i][j] if i >= 0 and j >= 0 and source[i][j] is not None else None

    base = earlier if earlier else [[0.0] * len(line) for line in table]
    shifts = {}
    for name, (i, j) in (("up", (row - 1, column)), ("left", (row, column - 1)), ("corner", (row - 1, column - 1))):
        value = known(table, i, j)
        if value is not None:
            shifts[name] = value - base[i][j]
    if {"up", "left", "corner"} <= set(shifts):
        return base[row][column] + shifts["up"] + shifts["left"] - shifts["corner"], 0.004 if earlier else 0.016
    sides = [shifts[name] for name in ("up", "left") if name in shifts]
    if sides:
        return base[row][column] + sum(sides) / len(sides), 0.008 if earlier else 0.064
    if earlier:
        return base[row][column], 0.016
    return FIRST_SETUP_NS, 0.1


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


def characterise(corner_name, netlist_folder, folder, program="ngspice", kit="sky130A", names=None, part=None,
                 known=None):
    """Results of some cells (all by default) at one corner, in one session."""
    corner = library.corner(corner_name)
    names = list(names or library.CELLS)
    begun, own, children = time.monotonic(), cpu_seconds(resource.RUSAGE_SELF), cpu_seconds(resource.RUSAGE_CHILDREN)
    bench = Bench(corner, netlist_folder, folder, program, kit, names)
    try:
        work = Corner(bench)
        result = {"corner": dataclass_dict(corner), "cells": {}}
        for name in names:
            result["cells"][name] = characterise_cell(work, library.cell(name), corner, part, known)
        result["trials"] = bench.count
        result["simulated_ns"] = round(bench.simulated * 1e9, 1)
    finally:
        bench.close()
    # ngspice is a child of this process, and is counted once it has ended
    result["seconds"] = round(time.monotonic() - begun, 1)
    result["cpu_ngspice"] = round(cpu_seconds(resource.RUSAGE_CHILDREN) - children, 1)
    result["cpu_python"] = round(cpu_seconds(resource.RUSAGE_SELF) - own, 1)
    return result


def cpu_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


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
    """Largest load of an output, and the figures that set it: within the
    window limit, and with every arc of the output within max_transition at
    every input slew of the grid."""
    name, slews = spec.name, library.SLEWS_NS
    if spec.kind != "eeftl":
        def slew_of(slew, load):
            point = work.static_arcs(name, (slew,), (load,))[spec.data[0]][0][0]
            return max(point[RISE]["slew"], point[FALL]["slew"])
        first = work.largest_load(lambda load: slew_of(slews[0], load), library.MAX_TRANSITION_NS, highest=0.5)
        limit, checked = transition_limit(work, list(slews), slew_of, first)
        return limit, {"load_by_slew_pf": first, "transition_checks": checked}

    out = spec.output(output)
    clocks = clock_candidates(spec, output)
    everything = output_candidates(spec, output)

    def clock(slew, load):
        return [candidate.run(work, name, slew, load) for candidate in clocks]

    def slew_of(key, load):
        index, slew = key
        return max(point["slew"] for point in everything[index].run(work, name, slew, load).values())

    keys = [(index, slew) for index in range(len(everything)) for slew in slews]
    # a first guess from the C-Q edges at the fastest slew (load_by_slew_pf),
    # then the check of every arc at every slew (transition_limit)
    by_slew = work.largest_load(
        lambda load: max(point[edge]["slew"] for point in clock(slews[0], load) for edge in point),
        library.MAX_TRANSITION_NS, highest=0.5 if out.reset else 0.2)
    if out.reset:
        # An output behind an inverter: its load leaves the stage's window alone.
        limit, checked = transition_limit(work, keys, slew_of, by_slew)
        return limit, {"load_by_slew_pf": by_slew, "transition_checks": checked}

    window = corner.window_ns or library.CORNERS["tt_025C_1v80"].window_ns
    by_window = work.largest_load(
        lambda load: library.WINDOW_MARGIN * max(point[RISE]["delay"]
                                                 for point in clock(library.WINDOW_CLK_SLEW_NS, load)),
        window)
    limit, checked = transition_limit(work, keys, slew_of, min(by_window, by_slew))
    return limit, {
        "window_ns": window, "window_measured": corner.window_ns is not None,
        "load_by_window_pf": by_window, "load_by_slew_pf": by_slew, "transition_checks": checked}


def grid_top(limit_pf):
    """The largest load of the grid that a limit gives, as the grid has it."""
    return library.loads(round(floor_to(limit_pf, library.LIGHTEST_PF), 4))[-1]


def transition_limit(work, keys, slew_of, first_pf):
    """The largest load at or below a first guess at which every run of the
    output (each way of each arc at each input slew, a key) has its output
    slew within max_transition, and the number of loads checked. When a
    load fails, the search runs only the key furthest over the limit, and
    every key is run again at the load it finds."""
    load = grid_top(first_pf)
    for round_ in range(LIMIT_ROUNDS):
        found = {key: slew_of(key, load) for key in keys}
        worst = max(keys, key=lambda key: found[key])
        if found[worst] <= library.MAX_TRANSITION_NS:
            return load, round_ + 1
        lower = work.largest_load(lambda each: slew_of(worst, each), library.MAX_TRANSITION_NS,
                                  highest=load - library.LIGHTEST_PF)
        load = grid_top(lower)
    raise CharError(f"max_transition still exceeded after {LIMIT_ROUNDS} checks of max_capacitance")


def characterise_cell(work, spec, corner, part=None, known=None):
    """A cell's results, or one part of them (see parts). The pins part
    takes the load limits that the parts of the outputs found (known)."""
    name = spec.name
    slews = library.SLEWS_NS
    entry = {"area": library.area_um2(name), "slews": list(slews), "arcs": [],
             "limits": {}, "max_capacitance": {}, "loads": {}}
    if part == "pins":
        if known is None or set(known["max_capacitance"]) != set(spec.pins):
            raise CharError(f"{name}: the pins part needs the load limits of every output")
        for key in ("limits", "max_capacitance", "loads"):
            entry[key] = {output: known[key][output] for output in spec.pins}

    # max_capacitance of each output, and its grid of loads
    for output in ([part] if part in spec.pins else [] if part == "pins" else spec.pins):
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


def low_stages(spec, data):
    """Stage nodes low in evaluate for a data state."""
    return sum(level == 0 for node, level in spec.nodes(data).items() if node not in spec.data)


def clk_moves_an_output(spec):
    """Whether every CLK edge moves an output: no data state holds every
    stage low, where the outputs would stay at their reset levels."""
    return max(low_stages(spec, data) for data in data_states(spec)) < len(spec.stages)


def quiet_states(spec, pin):
    """States in which an input can toggle without moving an output, and legally."""
    if spec.kind != "eeftl":
        return [{name: 0 for name in spec.data}]
    if pin == "CLK":
        # The state with the most stages low, every stage where one exists.
        # Every CLK edge of ocftl_ha_1 moves an output, since K_N and SUM_N
        # are never low together; its CLK energy is left to the C-Q and reset
        # arcs, as a static cell's input energy is left to its output arcs.
        most = max(low_stages(spec, data) for data in data_states(spec))
        return [data for data in data_states(spec) if low_stages(spec, data) == most][-1:]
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
def run_part(corner_name, name, part, netlists, out, kit, known=None):
    folder = pathlib.Path(out) / corner_name / "run" / (name if part is None else f"{name}.{part}")
    result = characterise(corner_name, netlists, folder, kit=kit, names=[name], part=part, known=known)
    (folder / "result.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the OCFTL cells with ngspice.")
    parser.add_argument("--corner", action="append", required=True, help="corner name, repeatable")
    parser.add_argument("--cell", action="append", help="cell name, repeatable (default: every cell)")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--out", default="build/char", help="one folder for each corner below this")
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice sessions at once (default: the cores this process may use)")
    parser.add_argument("--table", help="also write the runs' counts and times as a Markdown table here")
    args = parser.parse_args(argv)
    begun = time.monotonic()

    for name in args.corner:
        library.corner(name)
    names = args.cell or list(library.CELLS)
    for name in names:
        library.cell(name)

    # One session for each part of a cell at each corner, the largest first.
    # A pins part starts once the parts of its cell's outputs have ended,
    # with the load limits that they found.
    def size(name):
        spec = library.cell(name)
        return len(spec.data) * (2 if len(spec.pins) > 1 else 1)
    work = [(corner, name, part) for name in sorted(names, key=lambda name: -size(name))
            for part in parts(library.cell(name)) for corner in args.corner]
    found = {corner: {} for corner in args.corner}
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(len(work), args.jobs))) as pool:
        def submit(corner, name, part, known=None):
            return pool.submit(run_part, corner, name, part, args.netlists, args.out, args.kit, known)
        jobs = {submit(corner, name, part): (corner, name, part) for corner, name, part in work if part != "pins"}
        waiting = [(corner, name) for corner, name, part in work if part == "pins"]
        while jobs:
            done, _ = concurrent.futures.wait(jobs, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in done:
                corner, name, part = jobs.pop(job)
                label = name if part is None else f"{name} ({part})"
                try:
                    result = job.result()
                    found[corner].setdefault(name, []).append((part, result))
                    print(f"characterised {label} at {corner}: {result['trials']} transients, "
                          f"{result['simulated_ns']:.0f} ns simulated, {result['cpu_ngspice']} s of ngspice, "
                          f"{result['seconds']} s", flush=True)
                except Exception as error:  # every failure of a part is reported, and fails the run
                    print(f"characterisation of {label} at {corner} failed: {error}", file=sys.stderr)
                    failed = True
            for corner, name in list(waiting):
                spec = library.cell(name)
                ended = {part: result for part, result in found[corner].get(name, [])}
                if failed or set(spec.pins) <= set(ended):
                    waiting.remove((corner, name))
                    if not failed:
                        known = {key: {output: ended[output]["cells"][name][key][output] for output in spec.pins}
                                 for key in ("limits", "max_capacitance", "loads")}
                        jobs[submit(corner, name, "pins", known)] = (corner, name, "pins")
    if failed:
        return 1

    # One results file for each corner, cells in library order
    runs = []
    for corner, results in found.items():
        merged = {"corner": dataclass_dict(library.corner(corner)), "cells": {}, "trials": 0, "seconds": {},
                  "runs": []}
        for name in names:
            spec = library.cell(name)
            pieces = sorted(results[name], key=lambda found: parts(spec).index(found[0]))
            merged["cells"][name] = merge(spec, [result["cells"][name] for _, result in pieces])
            merged["trials"] += sum(result["trials"] for _, result in pieces)
            merged["seconds"][name] = max(result["seconds"] for _, result in pieces)
            merged["runs"] += [{"cell": name, "part": part, "corner": corner,
                                **{key: result[key] for key in RUN_FIGURES}} for part, result in pieces]
        runs += merged["runs"]
        folder = pathlib.Path(args.out) / corner
        (folder / "results.json").write_text(json.dumps(merged, indent=1, sort_keys=True) + "\n")

    text = time_table(runs, time.monotonic() - begun, args.jobs)
    print(text, end="")
    if args.table:
        pathlib.Path(args.table).write_text(text)
    return 0


RUN_FIGURES = ("trials", "simulated_ns", "cpu_ngspice", "cpu_python", "seconds")


def time_table(runs, wall_s, jobs):
    """Counts and times of every session, and of the whole run."""
    lines = ["| Cell | Part | Corner | Transients | Simulated (ns) | ngspice CPU (s) | Python CPU (s) | Wall (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run['cell']} | {run['part'] or 'all'} | {run['corner']} | {run['trials']} | "
                     f"{run['simulated_ns']:.0f} | {run['cpu_ngspice']:.1f} | {run['cpu_python']:.1f} | "
                     f"{run['seconds']:.1f} |")
    totals = {key: sum(run[key] for run in runs) for key in RUN_FIGURES}
    lines.append(f"| all | | | {totals['trials']} | {totals['simulated_ns']:.0f} | {totals['cpu_ngspice']:.1f} | "
                 f"{totals['cpu_python']:.1f} | {wall_s:.1f} |")
    return "\n".join(lines) + f"\n\nWall time of the whole run with {jobs} sessions at once: {wall_s:.1f} s.\n"


if __name__ == "__main__":
    sys.exit(main())
