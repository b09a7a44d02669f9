# ---------------------------------------------------------------------------
# waves.py  measurements on ngspice waveform tables
# ---------------------------------------------------------------------------
import math

# edge measures shared with the characteriser
from ocftl.measure import MeasureError, crossing, value_at  # noqa: F401


# ===========================================================================
# Reading
# ===========================================================================
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number: {field}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)

    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError as error:
        raise MeasureError(f"no column {name} (have {sorted(table)})") from error


# ===========================================================================
# Measures
# ===========================================================================
def _window(time, values, start, end):
    if not start < end:
        raise MeasureError(f"empty interval {start:g}..{end:g}")
    inside = [value_at(time, values, start), value_at(time, values, end)]
    inside += [value for moment, value in zip(time, values) if start < moment < end]
    return inside


def maximum(time, values, start, end):
    return max(_window(time, values, start, end))


def minimum(time, values, start, end):
    return min(_window(time, values, start, end))


def _above(left, right, start_value, end_value, level):
    """Part of left..right where a straight segment lies above level."""
    if start_value > level and end_value > level:
        return left, right
    if start_value <= level and end_value <= level:
        return None
    cross = left + (level - start_value) / (end_value - start_value) * (right - left)
    return (cross, right) if end_value > level else (left, cross)


def both_above(time, first, second, level, start, end):
    """Time within start..end for which both waveforms are above level."""
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        parts = []
        for wave in (first, second):
            slope = (wave[index] - wave[index - 1]) / span
            at_left = wave[index - 1] + slope * (left - time[index - 1])
            at_right = wave[index - 1] + slope * (right - time[index - 1])
            parts.append(_above(left, right, at_left, at_right, level))
        if None in parts:
            continue
        overlap = min(parts[0][1], parts[1][1]) - max(parts[0][0], parts[1][0])
        total += max(overlap, 0.0)
    return total


# ===========================================================================
# Figures
# ===========================================================================
def wrong_level(value, expected, vdd, band=0.2):
    """True unless value lies within band * vdd of the expected rail."""
    if expected not in (0, 1):
        raise MeasureError(f"expected level must be 0 or 1, not {expected}")
    if expected:
        return not value > (1 - band) * vdd
    return not value < band * vdd


def band_margin(value, expected, vdd, band=0.2):
    """How far value lies inside the band of its expected rail (negative: outside)."""
    if expected not in (0, 1):
        raise MeasureError(f"expected level must be 0 or 1, not {expected}")
    if expected:
        return value - (1 - band) * vdd
    return band * vdd - value


def margin_pct(window, clock_to_output):
    if clock_to_output <= 0 or window <= 0:
        raise MeasureError(f"window {window:g} and clock-to-output {clock_to_output:g} must be positive")
    return (window - clock_to_output) / clock_to_output * 100
