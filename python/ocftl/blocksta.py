# ---------------------------------------------------------------------------
# blocksta.py  figures of a block's OpenSTA report
# ---------------------------------------------------------------------------
import argparse
import json
import pathlib
import re
import sys

PIN = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$")
SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (-?[\d.]+)\s*$")


class ReportError(ValueError):
    pass


def sections(text):
    """{name: lines} of the === sections of block/sta.tcl; the last must be end."""
    found, name = {}, None
    for line in text.splitlines():
        match = re.match(r"^=== (\w+)\s*$", line)
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"section {name} twice")
            found[name] = []
        elif name:
            found[name].append(line)
    if "end" not in found:
        raise ReportError("the report stops before its end")
    for needed in ("delay", "window", "worst"):
        if needed not in found:
            raise ReportError(f"no {needed} section")
    return found


def path(lines):
    """The one path of a report_checks section: its pins (time, sense, pin,
    cell) up to the data arrival, the capture pins after it, the arrival and
    the slack."""
    launch, capture, arrival, slack = [], [], None, None
    for line in lines:
        match = PIN.match(line)
        if match:
            row = (float(match.group(2)), match.group(3), match.group(4), match.group(5))
            (launch if arrival is None else capture).append(row)
            continue
        match = ARRIVAL.match(line)
        if match and arrival is None:
            arrival = float(match.group(1))
            continue
        match = SLACK.match(line)
        if match:
            if slack is not None:
                raise ReportError("more than one path in a section")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {slack} marked {match.group(2)}")
    if arrival is None or slack is None or not launch:
        raise ReportError("no complete path")
    return launch, capture, arrival, slack


def launching_clock_pin(launch):
    """The last clock pin of a cell on the launch half (a flop's or an EE-FTL stage's CLK)."""
    clocks = [row for row in launch if row[2].endswith("/CLK")]
    if not clocks:
        raise ReportError("no CLK pin on the launch path")
    return clocks[-1]


def figures(text):
    found = sections(text)
    launch, _, arrival, slack = path(found["delay"])
    start = launching_clock_pin(launch)
    result = {"delay_ns": round(arrival - start[0], 4), "delay_launch": start[2],
              "delay_end": launch[-1][2], "delay_slack_ns": slack}

    if any(line.strip() for line in found["window"]):
        launch, capture, arrival, slack = path(found["window"])
        clock = [row for row in launch if row[2].endswith("/CLK") and row[3].startswith("ocftl_")]
        clkb = [row for row in capture if row[2].endswith("/CLKB") and row[1] == "^"]
        if not clock or not clkb:
            raise ReportError("the window path has no EE-FTL CLK pin or no rising CLKB")
        result.update({"window_ns": round(clkb[-1][0] - clock[0][0], 4), "window_slack_ns": slack,
                       "window_end": launch[-1][2]})

    worst = {}
    for line in found["worst"]:
        match = WORST.match(line)
        if match:
            worst[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise ReportError(f"unread line in worst: {line.strip()}")
    if set(worst) != {"max", "min"}:
        raise ReportError("worst slack max and min both needed")
    result["setup_slack_ns"], result["hold_slack_ns"] = worst["max"], worst["min"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a block's OpenSTA report.")
    parser.add_argument("report")
    parser.add_argument("--out", required=True, help="JSON to write")
    args = parser.parse_args(argv)
    try:
        result = figures(pathlib.Path(args.report).read_text())
    except (OSError, ReportError) as error:
        print(f"blocksta: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
