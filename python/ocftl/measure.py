# ---------------------------------------------------------------------------
# measure.py  delay, slew, charge and level measures on waveforms
# ---------------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    pass


RISE, FALL = "rise", "fall"

# ===========================================================================
# Reading
# ===========================================================================
def read_wrdata(path, names=None):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) as arrays by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path}: empty")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row does not have the {len(header)} columns of its header")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")

    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if len(table) != len(header):
        raise MeasureError(f"{path}: repeated column names")
    for name in names or ():
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def read_raw(path, names=None):
    """An ngspice binary raw file of one real plot as arrays by name."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise MeasureError(f"{path}: not a binary raw file")
    lines = head.decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        variables = lines[lines.index("Variables:") + 1:]
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: incomplete raw header ({error})") from error
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: not a real plot")
    names_found = [line.split()[1].lower() for line in variables if len(line.split()) >= 3]
    if len(names_found) != count or count < 1:
        raise MeasureError(f"{path}: {len(names_found)} variables listed against {count}")
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, not {points} points of {count}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    table = {name: values[:, index] for index, name in enumerate(names_found)}
    if len(table) != count:
        raise MeasureError(f"{path}: repeated column names")
    for name in names or ():
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def read_transient(path, names=None):
    """A transient from a binary raw file, or from a wrdata table."""
    try:
        binary = open(path, "rb").read(6) == b"Title:"
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    table = read_raw(path, names) if binary else read_wrdata(path, names)
    if "time" not in table:
        raise MeasureError(f"{path}: no time column")
    time = table["time"]
    if len(time) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


# ===========================================================================
# Edges
# ===========================================================================
def _crossings(time, values, level, edge):
    if edge not in (RISE, FALL):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    sign = 1.0 if edge == RISE else -1.0
    below = sign * (values - level) < 0
    for index in np.nonzero(below[:-1] & ~below[1:])[0]:
        left, right = values[index], values[index + 1]
        yield float(time[index] + (level - left) / (right - left) * (time[index + 1] - time[index]))


def crossing(time, values, level, edge, after=None):
    """Time of the first crossing of level in the given sense after a time."""
    after = -math.inf if after is None else after
    for at in _crossings(time, values, level, edge):
        if at >= after:
            return at
    raise MeasureError(f"no {edge} through {level:.4g} V after {after:.4g} s")


def last_crossing(time, values, level, edge, before):
    """Time of the last crossing of level in the given sense before a time."""
    found = [at for at in _crossings(time, values, level, edge) if at <= before]
    if not found:
        raise MeasureError(f"no {edge} through {level:.4g} V before {before:.4g} s")
    return found[-1]


def delay(time, cause, effect, vdd, cause_edge, effect_edge, after=-math.inf, share=0.5):
    """50% to 50% delay from an input edge to the output edge that follows
    the start of that input edge (so a slow input can give a negative delay)."""
    start = crossing(time, cause, share * vdd, cause_edge, after)
    return crossing(time, effect, share * vdd, effect_edge, after) - start


def slew(time, values, vdd, edge, after=-math.inf, low=0.2, high=0.8):
    """20% to 80% transition time of the first edge through 50% after a time."""
    first, second = (low, high) if edge == RISE else (high, low)
    middle = crossing(time, values, 0.5 * vdd, edge, after)
    return crossing(time, values, second * vdd, edge, middle) - last_crossing(time, values, first * vdd, edge, middle)


def settles(time, values, target, band, start):
    """Whether a waveform stays within band of target from start to its end."""
    if start > time[-1]:
        raise MeasureError(f"start {start:.4g} s is past the end of the run")
    kept = values[time >= start]
    return bool(np.all(np.abs(kept - target) <= band))


# ===========================================================================
# Charge
# ===========================================================================
def charge(time, current, start, end):
    """Integral of a current from start to end, the ends interpolated."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"charge interval {start:.4g}..{end:.4g} s outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def value_at(time, values, at):
    """The waveform at a time inside the run, interpolated."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s outside the run")
    return float(np.interp(at, time, values))


# ===========================================================================
# Picking
# ===========================================================================
def slowest(results):
    """The largest of several side states' figures, with its state."""
    if not results:
        raise MeasureError("no side state gave a figure")
    return max(results, key=lambda pair: pair[1])
