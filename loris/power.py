"""Logic figures from the OpenROAD flow, and the modulator's total power at tt."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from loris.model import ModelError, signoff_speed

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
STAGES = Path("sky130hd") / "dwa" / "base"
CORNERS = ("slow", "fast")
POWER_REPORTS = {0: "6_power_typical.rpt", 1: "6_power_typical_640khz.rpt"}   # by lp

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise ReportError(f"{path}: {problem.strerror or problem}") from None


def finite(text, path, name):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{path}: {name} is {text}")
    return value


def named_figure(path, name):
    """The value of the one line 'name = number' in a log or report."""
    text = read_text(path)
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise ReportError(f"{path}: no line {name} = ...")
    if len(lines) > 1:
        raise ReportError(f"{path}: {len(lines)} lines of {name}")
    found = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", lines[0])
    if not found:
        raise ReportError(f"{path}: cannot read '{lines[0].strip()}'")
    return finite(found.group(1), path, name)


def analog_mw(run_log):
    return named_figure(run_log, "analog_mw")


def logic_power_mw(report):
    """Total of OpenROAD's report_power, in mW."""
    text = read_text(report)
    if "(Watts)" not in text:
        raise ReportError(f"{report}: no report_power table in watts")
    rows = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise ReportError(f"{report}: {len(rows)} Total rows, 1 expected")

    # internal, switching, leakage and total power, then the share
    fields = rows[0].split()[1:]
    if len(fields) < 4 or not all(re.fullmatch(NUMBER, field) for field in fields[:4]):
        raise ReportError(f"{report}: cannot read '{rows[0].strip()}'")
    return 1e3 * finite(fields[3], report, "total power")


def route_violations(metrics):
    """Violations left by the detailed router, from its metrics."""
    try:
        count = json.loads(read_text(metrics))["detailedroute__route__drc_errors"]
    except json.JSONDecodeError as problem:
        raise ReportError(f"{metrics}: {problem}") from None
    except (KeyError, TypeError):
        raise ReportError(f"{metrics}: no detailedroute__route__drc_errors") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics}: detailedroute__route__drc_errors is {count!r}")
    return count


def flow_figures(flow=FLOW):
    reports = Path(flow) / "reports" / STAGES
    corners = reports / "6_corners.rpt"
    figures = {"route_violations": route_violations(Path(flow) / "logs" / STAGES / "5_2_route.json")}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            figures[name] = named_figure(corners, name)
    figures["logic_power_mw"] = logic_power_mw(reports / POWER_REPORTS[0])
    return figures


def total_figures(run_log, flow=FLOW, lp=0):
    """The deck's analog power and the logic's at the same clock."""
    analog = analog_mw(run_log)
    logic = logic_power_mw(Path(flow) / "reports" / STAGES / POWER_REPORTS[lp])
    return {"logic_mw": logic, "total_mw": analog + logic}


def formatted(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name.endswith("_ns"):
        return f"{name} = {value:.4f}"
    return f"{name} = {value:.6f}"


def main(argv):
    parser = argparse.ArgumentParser(prog="power", description="logic figures of the flow and total power")
    parser.add_argument("--flow", action="store_true", help="print the flow bench's figures")
    parser.add_argument("--run-log", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log",
                        help="the power deck's output")
    parser.add_argument("--flow-dir", type=Path, default=FLOW, help="WORK_HOME of the flow")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.flow:
            figures = flow_figures(arguments.flow_dir)
        else:
            figures = total_figures(arguments.run_log, arguments.flow_dir, signoff_speed().lp)
    except (ReportError, ModelError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(formatted(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
