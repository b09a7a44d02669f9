# ---------------------------------------------------------------------------
# test_blocks.py  routed blocks of make blocks
# ---------------------------------------------------------------------------
import json
import pathlib

import pytest

from ocftl import blockcheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "block"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# least passing window of the rca16 bench with an ideal CLKB (Window driver
# and benches, section 2)
LEAST_WINDOW_NS = {"tt_025C_1v80": 2.05, "ss_100C_1v60": 2.80}


def sta(block, corner):
    path = BUILD / block / f"sta_{corner}.json"
    assert path.is_file(), f"{path} is missing: make blocks has not run"
    return json.loads(path.read_text())


@pytest.mark.parametrize("block", ["rca16_ocftl", "rca16_hd", "ocftl_rows"])
def test_routed_netlist_keeps_every_window_and_adder_cell(block):
    own = blockcheck.parse((BUILD / block / f"{block}.v").read_text())
    final = blockcheck.parse((BUILD / block / "results" / "sky130hd" / block / "base" / "6_final.v").read_text())
    faults, kept = blockcheck.compare(own, final)
    assert faults == []
    assert kept


@pytest.mark.parametrize("corner", CORNERS)
def test_short_window_copy_fails_its_window_setup(corner):
    figures = sta("rca16_ocftl_short", corner)
    assert figures["window_ns"] < LEAST_WINDOW_NS[corner]
    assert figures["window_slack_ns"] < 0


@pytest.mark.parametrize("corner", CORNERS)
def test_routed_window_is_at_least_the_least_passing_one(corner):
    assert sta("rca16_ocftl", corner)["window_ns"] >= LEAST_WINDOW_NS[corner]


@pytest.mark.parametrize("corner", [
    pytest.param("tt_025C_1v80", marks=pytest.mark.xfail(
        strict=True, reason="listed miss ocftl-project:block:rca16_ocftl_window_slack: STA's carry ripple "
                            "is slower than the rca16 bench's")),
    "ss_100C_1v60"])
def test_routed_window_setup_has_no_negative_slack(corner):
    assert sta("rca16_ocftl", corner)["window_slack_ns"] >= 0


@pytest.mark.parametrize("block", ["rca16_ocftl", "rca16_hd"])
def test_routed_adder_meets_hold_at_both_corners(block):
    for corner in CORNERS:
        assert sta(block, corner)["hold_slack_ns"] >= 0
