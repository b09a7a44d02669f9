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
    # a_flop0/CLK at 0.344 ns, sum_flop15/D at 7.087 ns
    figures = blocksta.figures(report("sta_rca16_hd_tt.txt"))
    assert figures["delay_ns"] == pytest.approx(7.087 - 0.344)
    assert figures["delay_launch"] == "a_flop0/CLK"
    assert figures["delay_end"] == "sum_flop15/D"
    assert figures["delay_slack_ns"] == pytest.approx(1.149)
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (1.149, 0.513)
    assert "window_ns" not in figures


def test_eeftl_adder_by_hand():
    # bit0_carry/CLK falls at 1.445 ns; the last sum reaches its flop at
    # 4.814 ns; CLKB rises at bit15_sum at 4.571 ns
    figures = blocksta.figures(report("sta_rca16_ocftl_tt.txt"))
    assert figures["delay_ns"] == pytest.approx(4.814 - 1.445)
    assert figures["delay_launch"] == "bit0_carry/CLK"
    assert figures["window_ns"] == pytest.approx(4.571 - 1.445)
    assert figures["window_slack_ns"] == pytest.approx(-0.361)
    assert figures["window_end"] == "bit15_sum/K_N"
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (-0.361, 0.120)


def test_window_path_needs_a_rising_clkb():
    text = report("sta_rca16_ocftl_tt.txt").replace("^ bit15_sum/CLKB", "v bit15_sum/CLKB")
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text)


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
    text = report("sta_rca16_hd_tt.txt").replace("1.149   slack (MET)", "1.149   slack (VIOLATED)")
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
        blocksta.figures(text.replace("worst slack min 0.513", "worst slack min n/a"))
    with pytest.raises(blocksta.ReportError):
        blocksta.figures(text.replace("worst slack min 0.513\n", ""))


def test_main_writes_figures_and_fails_on_a_missing_report(tmp_path):
    out = tmp_path / "sta.json"
    assert blocksta.main([str(CASES / "sta_rca16_hd_tt.txt"), "--out", str(out)]) == 0
    assert json.loads(out.read_text())["hold_slack_ns"] == 0.513
    assert blocksta.main([str(tmp_path / "none.txt"), "--out", str(out)]) == 1
