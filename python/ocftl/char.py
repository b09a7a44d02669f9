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
        self.output = cell.output
        self.supply, self.ground = f"v{self.prefix}pwr", f"v{self.prefix}gnd"
        self.instance, self.load = f"x{self.prefix}dut", f"c{self.prefix}load"
        unknown = [port for port in ports if port not in (*self.inputs, self.output, "VPWR", "VPB", "VGND", "VNB")]
        if unknown or set(self.inputs + [self.output]) - set(ports):
            raise CharError(f"{cell.name}: netlist ports {ports} do not match the cell's pins")
        rails = {"VPWR": "pwr", "VPB": "pwr", "VGND": "gnd", "VNB": "gnd"}
        self.connections = [self.prefix + rails.get(port, port.lower()) for port in ports]

    def node(self, pin):
        return self.prefix + pin.lower()

    def source(self, pin):
        return f"v{self.prefix}{pin.lower()}"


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

    def __init__(self, corner, netlist_folder, folder, program="ngspice", kit="sky130A"):
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.fixtures, netlists = {}, []
        for index, name in enumerate(library.CELLS):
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

    def trial(self, cell, start, events, load_pf, stop):
        """One transient: inputs from start levels through events (time, pin, level, slew)."""
        fixture = self.fixtures[cell]
        lines = []
        for pin in fixture.inputs:
            points = waveform(start[pin], [(at, level, slew) for at, name, level, slew in events if name == pin], self.vdd)
            lines.append(f"alter @{fixture.source(pin)}[pwl] = [ {' '.join(f'{value:.9g}' for value in points)} ]")
        lines.append(f"alter {fixture.load} = {load_pf * 1e-12:.6g}")
        shortest = min([slew for *_, slew in events] or [0.05])
        most = min(max(ramp(shortest) / 5, 1e-12), 10e-12)
        lines.append(f"tran {most:.4g} {stop:.6g} 0 {most:.4g}")
        self.count += 1
        name = f"trial{self.count}.txt"
        vectors = [f"v({fixture.node(pin)})" for pin in fixture.inputs] + [f"v({fixture.node(fixture.output)})"]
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


def edge_figures(waves, pin, pin_edge, output_edge, at, load_pf, end=None):
    """Delay, slew and internal energy of an output edge caused at a time."""
    time, vdd = waves.time, waves.vdd
    cause, effect = waves.volts(pin), waves.volts(waves.fixture.output)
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

    def eeftl_arcs(self, cell, slews, loads):
        spec = library.cell(cell)
        found = {}
        for pin in spec.data:
            for side in spec.sensitising(pin):
                # C-Q and reset with the data pin at the level that lets Y rise
                level = spec.high_level(pin, side)
                found.setdefault("CLK", []).append(self.grid(
                    slews, loads, lambda slew, load: self.clock_to_output(cell, side | {pin: level}, slew, load)))
                found.setdefault(f"{pin}:fall_output", []).append(self.grid(
                    slews, loads, lambda slew, load: self.data_fall(cell, pin, side, level, slew, load)))
                found.setdefault(f"{pin}:rise_output", []).append(self.grid(
                    slews, loads, lambda slew, load: self.data_rise(cell, pin, side, level, slew, load)))
        return {key: slowest_tables(grids) for key, grids in found.items()}

    def grid(self, slews, loads, run):
        return [[run(slew, load) for load in loads] for slew in slews]

    def clock_to_output(self, cell, data, slew_ns, load_pf):
        """C-Q rise on CLK falling, then the reset fall on CLK rising."""
        step = settle(load_pf) + ramp(slew_ns)
        rise_at = LEAD + step
        start = {**data, "CLK": 1, "CLKB": 0}
        events = [(LEAD, "CLK", 0, slew_ns), (rise_at, "CLK", 1, slew_ns)]
        waves = self.bench.trial(cell, start, events, load_pf, rise_at + step)
        return {"rise": edge_figures(waves, "CLK", FALL, RISE, LEAD, load_pf, end=rise_at - 1e-12),
                "fall": edge_figures(waves, "CLK", RISE, FALL, rise_at, load_pf)}

    def data_fall(self, cell, pin, side, level, slew_ns, load_pf):
        """D-Q: the data pin moves the output low, in the window and in hold;
        the slower of the two is the arc."""
        found = []
        for clkb in (0, 1):
            start, events, ready = self.eeftl_path(cell, side | {pin: level}, clkb, load_pf)
            events.append((ready, pin, 1 - level, slew_ns))
            waves = self.bench.trial(cell, start, events, load_pf, ready + settle(load_pf) + ramp(slew_ns))
            figures = edge_figures(waves, pin, EDGE[1 - level], FALL, ready, load_pf)
            found.append(({"CLKB": clkb}, figures["delay"], figures))
        state, _, figures = slowest_state(found)
        return {"fall": figures | {"state": state}}

    def data_rise(self, cell, pin, side, level, slew_ns, load_pf):
        """The data pin moves the output high inside the window."""
        start, events, ready = self.eeftl_path(cell, side | {pin: 1 - level}, False, load_pf)
        events.append((ready, pin, level, slew_ns))
        waves = self.bench.trial(cell, start, events, load_pf, ready + settle(load_pf) + ramp(slew_ns))
        return {"rise": edge_figures(waves, pin, EDGE[level], RISE, ready, load_pf)}

    def static_arcs(self, cell, slews, loads):
        spec = library.cell(cell)
        pin = spec.data[0]
        rises_with_low = spec.high_level(pin, {}) == 0

        def run(slew_ns, load_pf):
            result = {}
            for level in (0, 1):
                step = settle(load_pf) + ramp(slew_ns)
                waves = self.bench.trial(cell, {pin: level}, [(LEAD, pin, 1 - level, slew_ns)], load_pf, LEAD + step)
                output_edge = RISE if (level == 1) == rises_with_low else FALL
                result[output_edge] = edge_figures(waves, pin, EDGE[1 - level], output_edge, LEAD, load_pf)
            return result
        return {pin: self.grid(slews, loads, run)}

    # Setup of a data fall against CLKB ----------------------------------------
    def setup(self, cell, pin, side, level, clkb_slew, data_slew, load_pf):
        """Least time from the data pin's 50% to CLKB's 50% that still lets
        the output rise and stay above 90% of vdd through the hold phase."""
        step = settle(load_pf) + ramp(max(clkb_slew, data_slew))

        def passes(lead):
            start, events, ready = self.eeftl_path(cell, side | {pin: 1 - level}, False, load_pf)
            clkb_at = ready + step
            data_at = clkb_at + ramp(clkb_slew) / 2 - lead - ramp(data_slew) / 2
            events += [(data_at, pin, level, data_slew), (clkb_at, "CLKB", 1, clkb_slew)]
            waves = self.bench.trial(cell, start, events, load_pf, clkb_at + step + ramp(clkb_slew) + ramp(data_slew))
            output = waves.volts(waves.fixture.output)
            return measure.settles(waves.time, output, self.vdd, 0.1 * self.vdd, waves.time[-1] - 0.2e-9)

        # with a slow CLKB edge the data may fall after CLKB's 50% point
        return least_passing(passes, -ramp(clkb_slew), step - ramp(data_slew), SETUP_STEPS) * 1e9

    # Input pins ---------------------------------------------------------------
    def input_pin(self, cell, pin, state, slew_ns, load_pf):
        """Charge over swing and internal energy of an input edge that leaves
        the output where it is: a rise, then a fall."""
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
        output = waves.volts(spec.output)
        levels = [measure.value_at(waves.time, output, at) > self.vdd / 2 for at in (ready, ready + step, ready + 2 * step - 1e-12)]
        quiet = spec.kind == "eeftl"
        if quiet and len(set(levels)) > 1:
            raise CharError(f"{cell}: {pin} moved the output in state {state}")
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


def slowest_tables(grids):
    """Point by point, the side state whose delay is the largest."""
    merged = []
    for rows in zip(*grids):
        merged.append([])
        for points in zip(*rows):
            point = {}
            for edge in {edge for found in points for edge in found}:
                candidates = [found[edge] for found in points if edge in found]
                point[edge] = max(candidates, key=lambda figures: figures["delay"])
            merged[-1].append(point)
    return merged


# ===========================================================================
# A whole corner
# ===========================================================================
def floor_to(value, step):
    return math.floor(value / step + 1e-9) * step


def characterise(corner_name, netlist_folder, folder, program="ngspice", kit="sky130A"):
    corner = library.corner(corner_name)
    begun = time.monotonic()
    bench = Bench(corner, netlist_folder, folder, program, kit)
    try:
        work = Corner(bench)
        result = {"corner": dataclass_dict(corner), "cells": {}}
        for name, spec in library.CELLS.items():
            result["cells"][name] = characterise_cell(work, spec, corner)
        result["trials"] = bench.count
    finally:
        bench.close()
    result["seconds"] = round(time.monotonic() - begun, 1)
    return result


def characterise_cell(work, spec, corner):
    name = spec.name
    entry = {"area": library.area_um2(name), "limits": {}}
    slews = library.SLEWS_NS

    # max_capacitance from the window and from max_transition
    if spec.kind == "eeftl":
        pin = spec.data[0]
        side = spec.sensitising(pin)[0]
        level = spec.high_level(pin, side)

        def rise(slew, load):
            return work.clock_to_output(name, side | {pin: level}, slew, load)["rise"]

        window = corner.window_ns or library.CORNERS["tt_025C_1v80"].window_ns
        by_window = work.largest_load(lambda load: library.WINDOW_MARGIN * rise(library.WINDOW_CLK_SLEW_NS, load)["delay"] <= window)
        by_slew = work.largest_load(lambda load: rise(slews[0], load)["slew"] <= library.MAX_TRANSITION_NS)
        entry["limits"] = {"window_ns": window, "window_measured": corner.window_ns is not None,
                           "load_by_window_pf": by_window, "load_by_transition_pf": by_slew}
        limit = min(by_window, by_slew)
    else:
        def worst_slew(load):
            figures = work.static_arcs(name, (slews[0],), (load,))[spec.data[0]][0][0]
            return max(figures[RISE]["slew"], figures[FALL]["slew"])
        limit = work.largest_load(lambda load: worst_slew(load) <= library.MAX_TRANSITION_NS, highest=0.5)
        entry["limits"] = {"load_by_transition_pf": limit}
    max_capacitance = round(floor_to(limit, 0.0005), 4)
    if max_capacitance <= library.LIGHTEST_PF:
        raise CharError(f"{name}: max_capacitance {limit} pF leaves no table")
    entry["max_capacitance"] = max_capacitance
    grid_loads = library.loads(max_capacitance)
    entry["slews"], entry["loads"] = list(slews), list(grid_loads)

    # Timing, energy, setup
    if spec.kind == "eeftl":
        entry["arcs"] = work.eeftl_arcs(name, slews, grid_loads)
        entry["setup"] = {}
        for pin in spec.data:
            side = spec.sensitising(pin)[0]
            level = spec.high_level(pin, side)
            entry["setup"][pin] = [[work.setup(name, pin, side, level, clkb_slew, data_slew, max_capacitance)
                                    for data_slew in library.SETUP_SLEWS_NS] for clkb_slew in library.SETUP_SLEWS_NS]
    else:
        entry["arcs"] = work.static_arcs(name, slews, grid_loads)

    # Input pins: capacitance and internal energy over the slews
    entry["inputs"] = {}
    light = grid_loads[1]
    for pin in spec.inputs:
        states = quiet_states(spec, pin)
        entry["inputs"][pin] = {}
        for state in states:
            key = condition(state)
            entry["inputs"][pin][key] = [work.input_pin(name, pin, state, slew, light) for slew in slews]

    # Leakage by resting state, and the contention in the window
    entry["leakage"] = {condition(state): work.leakage(name, state) for state in resting_states(spec)}
    if spec.kind == "eeftl":
        entry["contention_nw"] = {condition(state): work.leakage(name, state) for state in contention_states(spec)}
    return entry


def quiet_states(spec, pin):
    """States in which an input can toggle without moving the output, and legally."""
    if spec.kind != "eeftl":
        return [{name: 0 for name in spec.data}]
    if pin == "CLK":
        # the output stays low only where the pull-down is on
        return [data for data in data_states(spec) if spec.value(data | {"CLK": 0}) == 0]
    if pin == "CLKB":
        return [data | {"CLK": 0} for data in data_states(spec)]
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
    """Window states whose pull-down is on: current flows until CLKB rises."""
    return [data | {"CLK": 0, "CLKB": 0} for data in data_states(spec) if spec.value(data | {"CLK": 0}) == 0]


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
def run_corner(corner_name, netlists, out, kit):
    folder = pathlib.Path(out) / corner_name
    result = characterise(corner_name, netlists, folder / "run", kit=kit)
    (folder / "results.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return corner_name, result["seconds"], result["trials"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the OCFTL cells with ngspice.")
    parser.add_argument("--corner", action="append", required=True, help="corner name, repeatable")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--out", default="build/char", help="one folder for each corner below this")
    parser.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    args = parser.parse_args(argv)

    for name in args.corner:
        library.corner(name)
    failed = False
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(args.corner)) as pool:
        jobs = {pool.submit(run_corner, name, args.netlists, args.out, args.kit): name for name in args.corner}
        for job in concurrent.futures.as_completed(jobs):
            try:
                name, seconds, trials = job.result()
                print(f"characterised {name}: {trials} transients in {seconds} s")
            except Exception as error:  # every failure of a corner is reported, and fails the run
                print(f"characterisation of {jobs[job]} failed: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
