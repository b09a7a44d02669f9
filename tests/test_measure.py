# ---------------------------------------------------------------------------
# test_measure.py  edge, slew and charge measures on made-up waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from ocftl import measure
from ocftl.measure import FALL, RISE, MeasureError


def ramp_wave(start, length, low, high, end=10e-9, points=2001):
    time = np.linspace(0, end, points)
    values = np.interp(time, [0, start, start + length, end], [low, low, high, high])
    return time, values


# ===========================================================================
# Crossings and delay
# ===========================================================================
def test_crossing_interpolates():
    time, values = ramp_wave(1e-9, 1e-9, 0, 1.8)
    assert measure.crossing(time, values, 0.9, RISE) == pytest.approx(1.5e-9, rel=1e-6)


def test_crossing_after_a_time_skips_earlier_edges():
    time = np.linspace(0, 4e-9, 4001)
    values = np.interp(time, [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9], [0, 0, 1.8, 1.8, 0, 0, 1.8])
    assert measure.crossing(time, values, 0.9, RISE, after=1.5e-9) == pytest.approx(3.05e-9, rel=1e-6)
    assert measure.crossing(time, values, 0.9, FALL) == pytest.approx(2.05e-9, rel=1e-6)


def test_crossing_missing_edge_fails():
    time, values = ramp_wave(1e-9, 1e-9, 0, 0.89)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.9, RISE)


def test_crossing_just_reached_is_found():
    time, values = ramp_wave(1e-9, 1e-9, 0, 0.9001)
    assert measure.crossing(time, values, 0.9, RISE) > 1.9e-9


def test_crossing_wrong_sense_fails():
    time, values = ramp_wave(1e-9, 1e-9, 0, 1.8)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.9, FALL)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, 0.9, "up")


def test_delay_50_to_50_and_sense():
    time = np.linspace(0, 4e-9, 4001)
    cause = np.interp(time, [0, 1e-9, 1.2e-9], [1.8, 1.8, 0])
    effect = np.interp(time, [0, 1.3e-9, 1.5e-9], [0, 0, 1.8])
    assert measure.delay(time, cause, effect, 1.8, FALL, RISE) == pytest.approx(0.3e-9, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.delay(time, cause, effect, 1.8, RISE, RISE)
    with pytest.raises(MeasureError):
        measure.delay(time, cause, effect, 1.8, FALL, FALL)


def test_delay_can_be_negative_for_a_slow_input():
    time = np.linspace(0, 4e-9, 4001)
    cause = np.interp(time, [0, 1e-9, 3e-9], [0, 0, 1.8])
    effect = np.interp(time, [0, 1.5e-9, 1.6e-9], [1.8, 1.8, 0])
    assert measure.delay(time, cause, effect, 1.8, RISE, FALL, after=1e-9) == pytest.approx(-0.45e-9, rel=1e-4)


# ===========================================================================
# Slew
# ===========================================================================
def test_slew_20_to_80_of_a_ramp():
    time, values = ramp_wave(1e-9, 1e-9, 0, 1.8)
    assert measure.slew(time, values, 1.8, RISE) == pytest.approx(0.6e-9, rel=1e-4)
    time, values = ramp_wave(1e-9, 0.5e-9, 1.8, 0)
    assert measure.slew(time, values, 1.8, FALL) == pytest.approx(0.3e-9, rel=1e-4)


def test_slew_counts_a_start_before_the_after_time():
    time, values = ramp_wave(1e-9, 1e-9, 0, 1.8)
    assert measure.slew(time, values, 1.8, RISE, after=1.3e-9) == pytest.approx(0.6e-9, rel=1e-4)


def test_slew_of_an_edge_that_stops_short_fails():
    time, values = ramp_wave(1e-9, 1e-9, 0, 1.4)
    with pytest.raises(MeasureError):
        measure.slew(time, values, 1.8, RISE)


# ===========================================================================
# Charge and settling
# ===========================================================================
def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, 2e-3)
    assert measure.charge(time, current, 0.05e-9, 0.55e-9) == pytest.approx(1e-12, rel=1e-9)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros_like(time), 0.5e-9, 1.1e-9)
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros_like(time), 0.5e-9, 0.5e-9)


def test_settles_just_inside_and_just_outside_the_band():
    time = np.linspace(0, 1e-9, 11)
    values = np.full_like(time, 1.8 - 0.18)
    assert measure.settles(time, values, 1.8, 0.1801, 0.5e-9)
    assert not measure.settles(time, values, 1.8, 0.1799, 0.5e-9)


# ===========================================================================
# Reading
# ===========================================================================
def test_read_transient(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(y)\n 0 0\n 1e-9 0.5\n 2e-9 1.8\n")
    table = measure.read_transient(path, ["v(y)"])
    assert list(table["v(y)"]) == [0, 0.5, 1.8]


@pytest.mark.parametrize("text", [
    "",
    " time v(y)\n 0 0\n 1e-9\n 2e-9 1.8\n",
    " time v(y)\n 0 0\n 1e-9 nan\n 2e-9 1.8\n",
    " time v(y)\n 0 0\n 1e-9 0.5x\n 2e-9 1.8\n",
    " time v(y)\n 0 0\n 0 0.5\n 2e-9 1.8\n",
    " time v(y)\n 0 0\n 1e-9 0.5\n",
    " time v(z)\n 0 0\n 1e-9 0.5\n 2e-9 1.8\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_transient(path, ["v(y)"])


def raw(names, rows, flags="real", count=None, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_read_a_binary_raw_file(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(raw(["time", "v(y)", "i(vpwr)"], [[0, 0, 1e-6], [1e-9, 0.5, 2e-6], [2e-9, 1.8, 0]]))
    table = measure.read_transient(path, ["v(y)", "I(VPWR)"])
    assert list(table["v(y)"]) == [0, 0.5, 1.8]
    assert list(table["i(vpwr)"]) == [1e-6, 2e-6, 0]


@pytest.mark.parametrize("content", [
    raw(["time", "v(y)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]])[:-4],
    raw(["time", "v(y)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]], count=3),
    raw(["time", "v(y)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]], points=4),
    raw(["time", "v(y)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]], flags="complex"),
    raw(["time", "v(y)"], [[0, 0], [1e-9, float("nan")], [2e-9, 1.8]]),
    raw(["time", "v(y)"], [[0, 0], [0, 0.5], [2e-9, 1.8]]),
    raw(["time", "v(z)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]]),
    raw(["time", "v(y)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]]).replace(b"Binary:", b"Values:"),
    raw(["time", "v(y)"], [[0, 0], [1e-9, 0.5], [2e-9, 1.8]]).replace(b"No. Points: 3", b"No. Points: x"),
])
def test_garbled_raw_files_fail(tmp_path, content):
    path = tmp_path / "wave.raw"
    path.write_bytes(content)
    with pytest.raises(MeasureError):
        measure.read_transient(path, ["v(y)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_transient(tmp_path / "none.txt")
