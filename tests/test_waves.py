# ---------------------------------------------------------------------------
# test_waves.py  waveform measures of the bench post-processing
# ---------------------------------------------------------------------------
import pytest

from ocftl import waves
from ocftl.waves import MeasureError


def write(tmp_path, text, name="run.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ===========================================================================
# Reading
# ===========================================================================
def test_read_table(tmp_path):
    path = write(tmp_path, " time v(y) v(clk)\n 0 0 1.8\n 1e-9 0.5 0\n 2e-9 1.8 0\n")
    table = waves.read_table(path)
    assert waves.column(table, "V(Y)") == [0.0, 0.5, 1.8]
    assert table["time"] == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("text", [
    "",
    "time v(y)\n0 0\n",
    "time v(y)\n0 0\n1 0.5 9\n",
    "time v(y)\n0 0\n1 nan\n",
    "time v(y)\n0 0\n1 1.0x\n",
    "time v(y)\n0 0\n0 1\n",
    "time time\n0 0\n1 1\n",
])
def test_read_table_refuses_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        waves.read_table(write(tmp_path, text))


def test_read_table_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "absent.dat")


def test_column_missing():
    with pytest.raises(MeasureError):
        waves.column({"time": [0.0]}, "v(y)")


# ===========================================================================
# Measures
# ===========================================================================
TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.0, 1.8, 1.8, 0.0]


def test_crossing_edges():
    assert waves.crossing(TIME, RAMP, 0.9, "rise") == pytest.approx(1.5)
    assert waves.crossing(TIME, RAMP, 0.9, "fall") == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        waves.crossing(TIME, RAMP, 0.9, "rise", after=1.6)
    with pytest.raises(MeasureError):
        waves.crossing(TIME, RAMP, 2.0, "rise")
    with pytest.raises(MeasureError):
        waves.crossing(TIME, RAMP, 0.9, "up")


def test_value_at_bounds():
    assert waves.value_at(TIME, RAMP, 1.25) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        waves.value_at(TIME, RAMP, 4.01)


def test_maximum_and_minimum_both_orders():
    peak_early = [0.0, 0.3, 0.1, 0.1, 0.0]
    peak_late = [0.0, 0.1, 0.1, 0.3, 0.0]
    for wave in (peak_early, peak_late):
        assert waves.maximum(TIME, wave, 0.5, 3.5) == pytest.approx(0.3)
    assert waves.minimum(TIME, [1.8, 1.7, 1.75, 1.8, 1.8], 0.0, 4.0) == pytest.approx(1.7)
    assert waves.minimum(TIME, [1.8, 1.75, 1.7, 1.8, 1.8], 0.0, 4.0) == pytest.approx(1.7)


def test_maximum_ignores_samples_outside_interval():
    glitch = [0.0, 1.0, 0.1, 0.1, 0.1]
    assert waves.maximum(TIME, glitch, 2.0, 4.0) == pytest.approx(0.1)
    assert waves.maximum(TIME, glitch, 1.5, 4.0) == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        waves.maximum(TIME, glitch, 3.0, 3.0)


def test_both_above():
    first = [0.0, 2.0, 2.0, 0.0]
    second = [0.0, 0.0, 2.0, 2.0]
    time = [0.0, 1.0, 2.0, 3.0]
    assert waves.both_above(time, first, second, 1.0, 0.0, 3.0) == pytest.approx(1.0)
    assert waves.both_above(time, second, first, 1.0, 0.0, 3.0) == pytest.approx(1.0)
    assert waves.both_above(time, first, second, 1.0, 1.8, 2.2) == pytest.approx(0.4)
    assert waves.both_above(time, first, [0.0] * 4, 1.0, 0.0, 3.0) == 0.0


# ===========================================================================
# Figures
# ===========================================================================
@pytest.mark.parametrize("value, expected, wrong", [
    (1.441, 1, False), (1.439, 1, True), (0.9, 1, True),
    (0.359, 0, False), (0.361, 0, True), (0.9, 0, True),
])
def test_wrong_level_band(value, expected, wrong):
    assert waves.wrong_level(value, expected, 1.8) is wrong


def test_wrong_level_refuses_other_levels():
    with pytest.raises(MeasureError):
        waves.wrong_level(0.0, 2, 1.8)


def test_band_margin():
    assert waves.band_margin(1.5, 1, 1.8) == pytest.approx(0.06)
    assert waves.band_margin(1.4, 1, 1.8) == pytest.approx(-0.04)
    assert waves.band_margin(0.3, 0, 1.8) == pytest.approx(0.06)
    assert waves.band_margin(0.4, 0, 1.8) == pytest.approx(-0.04)
    with pytest.raises(MeasureError):
        waves.band_margin(0.4, 3, 1.8)


def test_margin_pct():
    assert waves.margin_pct(1.25e-9, 1e-9) == pytest.approx(25.0)
    assert waves.margin_pct(0.9e-9, 1e-9) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        waves.margin_pct(1e-9, 0.0)
