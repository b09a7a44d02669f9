# ---------------------------------------------------------------------------
# test_blocksta.py  figures of the blocks' OpenSTA reports
# ---------------------------------------------------------------------------
import json
import pathlib

import pytest

from ocftl import blocksta

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def report(name):
    return (CASES / name).read_text()


# ===========================================================================
# Reports of the routed blocks
# ===========================================================================
def test_kit_adder_by_hand():
    # a_flop0/CLK at 0.346 ns, sum_flop15/D at 7.069 ns
    figures = blocksta.figures(report("sta_rca16_hd_tt.txt"))
    assert figures["delay_ns"] == pytest.approx(7.069 - 0.346)
    assert figures["delay_launch"] == "a_flop0/CLK"
    assert figures["delay_end"] == "sum_flop15/D"
    assert figures["delay_slack_ns"] == pytest.approx(1.162)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (1.162, 0.512)
    assert "window_ns" not in figures


# ===========================================================================
# Garbled reports
# ===========================================================================
def test_report_cut_short_fails():
    text = report("sta_rca16_hd_tt.txt")
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text[:text.index("=== end")])
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text[:text.index("=== window")])
    with pytest.raises(blocksta.ReportError):
        blocksta.figures("")


def test_slack_and_its_label_must_agree():
    text = report("sta_rca16_hd_tt.txt").replace("1.162   slack (MET)", "1.162   slack (VIOLATED)")
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text)


def test_two_paths_in_a_section_fail():
    text = report("sta_rca16_hd_tt.txt")
    start, end = text.index("=== delay"), text.index("=== window")
    doubled = text[:end] + text[start + len("=== delay\n"):end] + text[end:]
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(doubled)


def test_unread_or_missing_worst_slack_fails():
    text = report("sta_rca16_hd_tt.txt")
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text.replace("worst slack min 0.512", "worst slack min n/a"))
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text.replace("worst slack min 0.512\n", ""))


def test_main_writes_figures_and_fails_on_a_missing_report(tmp_path):
    out = tmp_path / "sta.json"
    assert blocksta.main([str(CASES / "sta_rca16_hd_tt.txt"), "--out", str(out)]) == 0
    assert json.loads(out.read_text())["hold_slack_ns"] == 0.512
    assert blocksta.main([str(tmp_path / "none.txt"), "--out", str(out)]) == 1
